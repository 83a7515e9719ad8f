fesca model: the transistors' own window at 50 pA
.include tb/leakage_window.sp

isense snode 0 dc 50p

.save v(vout) v(vcm)
.csparam tstop={t0+10m}
.control
tran 1u $&tstop 0 10u
meas tran vout_end find v(vout) at=$&tstop
meas tran vcm_end find v(vcm) at=$&tstop
echo "window vout_v=$&vout_end vcm_v=$&vcm_end"
.endc
.end
