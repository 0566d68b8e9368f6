* tagref output filter

.subckt tagref_filter VREF VSS

* Filter capacitor
XCF VREF VSS cap_cmim w=36.5u l=36.5u $ 2.0 pF, holds PSRR at 1 MHz and keeps the settling time constant near 10 us

.ends tagref_filter
