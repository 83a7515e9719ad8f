fesca range_change: the first window after each change of range against a settled window
.include tb/macro.sp

* Frames: a first-range window at 50 pA (the reference), two second-range windows at 5 nA, and a
* first-range window at 50 pA. range changes halfway through the window before each change,
* and the current steps 70 us before the window, inside the reset state.
.param tstep=70u tup={t0+frame} tdown={t0+frame+2*frame_hi}
isense snode 0 pwl(0 50p {tup-tstep} 50p {tup-tstep+1u} 5n {tdown-tstep} 5n {tdown-tstep+1u} 50p)
vcen cen_s 0 {vdd}
vrange range_s 0 pwl(0 0 {t0+5m} 0 {t0+5m+5n} {vdd}
+ {tup+frame_hi+0.25m} {vdd} {tup+frame_hi+0.25m+5n} 0)

.save v(vout) v(ready) v(vdd)
.csparam tstop={tdown+10.05m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 5u
linearize v(vout) v(ready) v(vdd)
wrdata range_change.dat v(vout) v(ready) v(vdd)
.endc
.end
