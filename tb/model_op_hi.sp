fesca model: second-range leakage into iin and series resistance of the range path, over temperature and supply
.include tb/board.sp

vsup vdd 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb rng rngb vrep vrep vdd 0 fesca_core

* integrate-phase holds as in model_op.sp, with Cr switched in
lhold iin hold_l 1e18
vhold vout hold_l dc 0
lpin vrep vrep_pin 1e18
vpin vrep_pin 0 dc 0.3

* bench-only test current around the range path, from vout through the y gate, Cr's plates and
* the iin switch back to iin, as the sense current charges Cr. It is zero while the leakage is taken.
itest xcore.ry xcore.rx dc 0

xsense iin snode 0 board_sense
isense snode 0 dc 0
xrefs vcm ibias 0 board_refs
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vmrst mrst 0 0
vmrstb mrstb 0 {vdd}
vrrst rrst 0 0
vrrstb rrstb 0 {vdd}
vinj inj 0 {vdd}
vinjb injb 0 0
vrng rng 0 {vdd}
vrngb rngb 0 0

.control
set temperatures = ( 0 27 70 )
set supplies = ( 1.08 1.2 1.32 )
set levels = ( 0 0.28 0.56 )

foreach celsius $temperatures
  option temp=$celsius
  foreach supply $supplies
    alter vsup dc=$supply
    alter vpdob dc=$supply
    alter vmrstb dc=$supply
    alter vrrstb dc=$supply
    alter vinj dc=$supply
    alter vrng dc=$supply
    foreach held $levels
      alter vhold dc=$held
      alter itest dc=0
      dc vpin 0.2 0.4 0.5m
      meas dc vbalance when i(vpin)=0
      alter vpin dc=$&vbalance
      op
      let leakage = i(vhold)*1e12
      let drop = v(xcore.rx) - v(iin) + v(vout) - v(xcore.ry)
      set dropzero = $&drop
      set point = "temp=$celsius vdd=$supply vout=$&v(vout) leakage_pa=$&leakage"

* series resistance from a 1 nA step
      alter itest dc=1n
      op
      let resistance = (v(xcore.rx) - v(iin) + v(vout) - v(xcore.ry) - $dropzero)/1n
      echo "range $point range_r_ohm=$&resistance"
      destroy all
    end
  end
end
.endc
.end
