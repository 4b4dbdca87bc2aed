Unperturbed oscillator for the ISF tests: 2.87 GHz, 1 V peak across LP and LN
bp lp 0 v = 0.5 * sin(2 * pi * 2.87e9 * time)
bn ln 0 v = -0.5 * sin(2 * pi * 2.87e9 * time)
rp lp 0 1k
rn ln 0 1k

.control
tran 1p 100n 0 4p
write run.raw v(lp) v(ln)
.endc

.end
