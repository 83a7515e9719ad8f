fesca wake: power-down release, then two windows at 100 pA
.include tb/macro.sp

* The sense current is ipd through power-down and isen from the release. The last window closes
* before tstop wherever pd falls in the clock period, which the phase sweep moves.
* ipd stays 0 here, because an ideal 100 pA held through power-down still stops ngspice at slow
* when pd is high at the 52 us edge (make phases, doc/failures.rst). A real sense device's
* current stops in power-down (make sense).
.param ipd=0 isen=100p windows=2 tlate=0
isense snode 0 pwl(0 {ipd} {trel} {ipd} {trel+1n} {isen})
vcen cen_s 0 {vdd}
vrange range_s 0 0

.save v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
.csparam tstop={trel+154u+(windows-1)*frame+10.05m+tlate}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 5u
linearize v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
wrdata wake.dat v(vout) v(xdut.mrst) v(ready) v(pd) v(vdd)
.endc
.end
