* tagref output filter

.subckt tagref_filter VREF VSS

* 2 pF keeps 1 MHz supply coupling down and settling inside 11 us at slow
XCF VREF VSS cap_cmim w=36.5u l=36.5u

.ends tagref_filter
