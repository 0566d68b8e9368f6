* Stand-in waveform for the sweep bench
Vstand VREF 0 pwl(0 0 20u {start_peak} 60u {settled} 300u {settled} 500u {down_peak} 700u 0.5 1300u 0
+ 2100u 0.55 2200u {up_peak} 2400u {final})

* core current of 100 nA
Icore 0 ibias 100n
Vibias ibias 0 0

.control
tran 0.1u 2800u
.endc

.end
