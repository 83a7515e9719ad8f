* 100 pA for the first 6 ms, then none
isense snode 0 pwl(0 100p {t0+tfall} 100p {t0+tfall+10u} 0)

.save v(vout) v(mrst)
.csparam tstop={t0+10m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 10u
linearize v(vout) v(mrst)
wrdata leakage.dat v(vout) v(mrst)
.endc
