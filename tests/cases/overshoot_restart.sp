* Stand-in waveform for the restart bench
Vstand VREF 0 pwl(0 0 20u {start_peak} 60u 0.6 300u 0.6 310u 0 340u 0 370u {zero_peak} 450u {zero}
+ 640u {zero} 650u 0.5 680u 0.5 700u {dip_peak} 760u {dip}
+ 980u {dip} 990u 0.45 1050u 0.45 1070u {brownout_peak} 1130u {brownout}
+ 1350u {brownout} 1351u 0.05 1371u 0.05 1390u {kick_peak} 1450u {kick})

* core current of 100 nA
Icore 0 ibias 100n
Vibias ibias 0 0

.control
tran 0.1u 1700u
.endc

.end
