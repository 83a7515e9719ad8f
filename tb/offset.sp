fesca offset: the end-of-window output at 0 pA, for the mismatch set
.include ip/fesca_bias.sp
.include ip/fesca_ota.sp
.include tb/leakage_window.sp

isense snode 0 dc 0

.save v(vout) v(vcm)
.csparam tstop={t0+10m}
.control
tran 1u $&tstop 0 10u
meas tran vout_end find v(vout) at=$&tstop
meas tran vcm_end find v(vcm) at=$&tstop
let offset = (vout_end - vcm_end)*1e3
echo "offset_mv = $&offset"
.endc
.end
