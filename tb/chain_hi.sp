fesca chain_hi: wake from power-down into the second range, then windows at 0, 2.5, 5, 7.5 and 10 nA
.include tb/macro.sp

* range is high from the start, so the range flop loads it during wake
.param tstep=70u
isense snode 0 pwl(0 0
+ {t0+frame_hi-tstep} 0 {t0+frame_hi-tstep+1u} 2.5n
+ {t0+2*frame_hi-tstep} 2.5n {t0+2*frame_hi-tstep+1u} 5n
+ {t0+3*frame_hi-tstep} 5n {t0+3*frame_hi-tstep+1u} 7.5n
+ {t0+4*frame_hi-tstep} 7.5n {t0+4*frame_hi-tstep+1u} 10n)
vcen cen_s 0 {vdd}
vrange range_s 0 {vdd}

.save v(vout) v(ready) v(vdd)
.csparam tstop={t0+4*frame_hi+0.55m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 5u
linearize v(vout) v(ready) v(vdd)
wrdata chain_hi.dat v(vout) v(ready) v(vdd)
.endc
.end
