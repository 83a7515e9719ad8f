fesca cancel: the leakage window with the injectors running, then again with them parked
.include ip/fesca_bias.sp
.include ip/fesca_ota.sp
.include tb/leakage_window.sp

* The injectors park 10 us into the reset between the windows, with both gates closed, as the
* sequencer takes cancel_en. Each window carries 100 pA for 5.9 ms and then none, and the current
* returns inside the reset.
.param tpark={tclose+10u} treturn={tclose+30u}
isense snode 0 pwl(0 100p {t0+tfall} 100p {t0+tfall+10u} 0 {treturn} 0 {treturn+1u} 100p
+ {frame+t0+tfall} 100p {frame+t0+tfall+10u} 0)

.save v(vout) v(mrst)
.csparam tstop={frame+t0+10m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 10u
linearize v(vout) v(mrst)
wrdata cancel.dat v(vout) v(mrst)
.endc
.end
