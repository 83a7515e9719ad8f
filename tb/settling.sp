fesca settling: the leakage window at three constant sense currents
.include ip/fesca_bias.sp
.include ip/fesca_ota.sp
.include tb/leakage_window.sp

* the cancellation loop still settles through the window at slow. If its charge does not depend
* on the sense current, the 50 pA step lies on the line through the 0 and 100 pA steps.
isense snode 0 dc 0

.save v(vout) v(vrep) v(iin) v(vcm)
.csparam tstop={t0+10m} tearly={t0+1m}
.control
foreach current 0 50 100
  alter isense dc={$current}p
  tran 1u $&tstop 0 10u
  let step = v(vout) - v(vcm)
  let error = (v(vrep) - v(iin))*1e3
  meas tran step_end find step at=$&tstop
  meas tran error_early find error at=$&tearly
  meas tran error_end find error at=$&tstop
  let drift = error_end - error_early
  echo "step_{$current}pa_v = $&step_end"
  echo "error_early_{$current}pa_mv = $&error_early"
  echo "drift_{$current}pa_mv = $&drift"
end
.endc
.end
