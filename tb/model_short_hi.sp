fesca model: Cf and Cr together, and the lag of vout behind its ramp, in the second range
.include tb/leakage_window.sp
.param hi=1

* quiet for 40 us after the main gate opens, then 5 nA
isense snode 0 pwl(0 0 {t0+40u} 0 {t0+40.1u} 5n)

.save v(vout)
.csparam tstop={t0+100u} tafter={t0+35u} tstart={t0+40.05u} tramp0={t0+60u} tramp1={t0+95u}
.control
tran 0.1u $&tstop
meas tran settled find v(vout) at=$&tafter
meas tran ramp0 find v(vout) at=$&tramp0
meas tran ramp1 find v(vout) at=$&tramp1
let total = 5n*($&tramp1 - $&tramp0)/(ramp1 - ramp0)

* the ramp drawn back to the middle of the current's edge, against where vout stands
let lag = settled + 5n*($&tramp1 - $&tstart)/total - ramp1
echo "short_hi sense_a=5e-9 total_f=$&total vout_v=$&ramp1 lag_v=$&lag"
.endc
.end
