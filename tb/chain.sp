fesca chain: wake from power-down, then windows at 0, 25, 50, 75 and 100 pA
.include tb/macro.sp

* the current steps 70 us before each window, inside the reset state
.param tstep=70u
isense snode 0 pwl(0 0
+ {t0+frame-tstep} 0 {t0+frame-tstep+1u} 25p
+ {t0+2*frame-tstep} 25p {t0+2*frame-tstep+1u} 50p
+ {t0+3*frame-tstep} 50p {t0+3*frame-tstep+1u} 75p
+ {t0+4*frame-tstep} 75p {t0+4*frame-tstep+1u} 100p)
vcen cen_s 0 {vdd}
vrange range_s 0 0

.save v(vout) v(ready) v(vdd)
.csparam tstop={t0+4*frame+10.05m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 5u
linearize v(vout) v(ready) v(vdd)
wrdata chain.dat v(vout) v(ready) v(vdd)
.endc
.end
