The same oscillator with phase steps of +4 mrad at 40 ns and -2 mrad at 65 ns
.param step1 = 4e-3
.param step2 = -2e-3
bp lp 0 v = 0.5 * sin(2 * pi * 2.87e9 * time + step1 * u(time - 40n) + step2 * u(time - 65n))
bn ln 0 v = -0.5 * sin(2 * pi * 2.87e9 * time + step1 * u(time - 40n) + step2 * u(time - 65n))
rp lp 0 1k
rn ln 0 1k

.control
tran 1p 100n 0 4p
write run.raw v(lp) v(ln)
.endc

.end
