fesca wake: power-down release, then two windows at 100 pA
.include tb/macro.sp

* The sense current starts when pd falls. With it flowing through power-down, ngspice stopped
* with "timestep too small" at a clock edge before pd fell at slow (doc/failures.rst).
isense snode 0 pwl(0 0 28u 0 28.001u 100p)
vcen cen_s 0 {vdd}

.save v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
.csparam tstop={t0+frame+10.05m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop
linearize v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
wrdata wake.dat v(vout) v(xdut.mrst) v(ready) v(pd) v(vdd)
.endc
.end
