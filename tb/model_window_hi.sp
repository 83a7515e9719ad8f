fesca model: the transistors' own second-range window at 5 nA
.include tb/leakage_window.sp
.param hi=1 tclose={t0+0.52m} frame=0.6m

isense snode 0 dc 5n

.save v(vout) v(vcm)
.csparam tstop={t0+0.5m}
.control
tran 1u $&tstop 0 10u
meas tran vout_end find v(vout) at=$&tstop
meas tran vcm_end find v(vcm) at=$&tstop
echo "window_hi vout_v=$&vout_end vcm_v=$&vcm_end"
.endc
.end
