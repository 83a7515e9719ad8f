fesca model: offset, charge injection and Cf at the start of a window
.include tb/leakage_window.sp

* quiet for 40 us after the main gate opens, then 2 nA
isense snode 0 pwl(0 0 {t0+40u} 0 {t0+40.1u} 2n)

.save v(vout) v(vcm) v(vrep) v(iin)
.csparam tstop={t0+100u} tbefore={t0-1u} tafter={t0+35u} tramp0={t0+60u} tramp1={t0+95u}
.control
* the gates' edge time, and then the level at which they switch
foreach edge 1e-9 100e-9
  alterparam tedge=$edge
  reset
  tran 0.1u $&tstop
  let step = v(vout) - v(vcm)
  let error = v(vrep) - v(iin)
  meas tran offset find step at=$&tbefore
  meas tran settled find step at=$&tafter
  meas tran error0 find error at=$&tbefore
  meas tran vcm0 find v(vcm) at=$&tbefore
  meas tran ramp0 find v(vout) at=$&tramp0
  meas tran ramp1 find v(vout) at=$&tramp1
  let inject = settled - offset
  let cf = 2n*($&tramp1 - $&tramp0)/(ramp1 - ramp0)
  echo "short edge=$edge vcm=$&vcm0 offset_v=$&offset inject_v=$&inject error0_v=$&error0 cf_f=$&cf"
  destroy all
end
alterparam tedge=1e-9
reset
alter v.xrefs.vvcm dc=0.35
tran 0.1u $&tstop
let step = v(vout) - v(vcm)
let error = v(vrep) - v(iin)
meas tran offset find step at=$&tbefore
meas tran settled find step at=$&tafter
meas tran error0 find error at=$&tbefore
meas tran vcm0 find v(vcm) at=$&tbefore
meas tran ramp0 find v(vout) at=$&tramp0
meas tran ramp1 find v(vout) at=$&tramp1
let inject = settled - offset
let cf = 2n*($&tramp1 - $&tramp0)/(ramp1 - ramp0)
echo "short edge=1e-9 vcm=$&vcm0 offset_v=$&offset inject_v=$&inject error0_v=$&error0 cf_f=$&cf"
.endc
.end
