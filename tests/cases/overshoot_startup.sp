* Stand-in waveforms for the overshoot bench
Vstand_fast VREF_fast 0 pwl(0 0 10u 0.3 30u {fast_peak} 80u {fast})
Vstand_slow VREF_slow 0 pwl(0 0 500u 0.2 900u {slow_peak} 1100u {slow})

* core currents of 100 nA and 90 nA
Icore_fast 0 ibias_fast 100n
Vibias_fast ibias_fast 0 0
Icore_slow 0 ibias_slow 90n
Vibias_slow ibias_slow 0 0

.control
tran 0.1u 1400u
.endc

.end
