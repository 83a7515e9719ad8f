fesca injector: current into iin against the error amplifier's input, cancellation loop broken
* the core runs with its gates open, iin at 0.3 V, vout at 0.6 V and vrep held at iin; the
* amplifier's replica input is swept around vrep

vsup vdd 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb 0 vdd vrep vrep_sense vdd 0 fesca_core

viin iin 0 0.3
vvout vout 0 0.6
vvrep vrep 0 0.3
vdiff vrep_sense vrep dc 0

ibsrc 0 ibias dc 100n
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vmrst mrst 0 0
vmrstb mrstb 0 {vdd}
vrrst rrst 0 0
vrrstb rrstb 0 {vdd}
vinj inj 0 {vdd}
vinjb injb 0 0

.save i(viin) @n.xcore.xinj.xsinkiin.nsg13_lv_nmos[ids] @n.xcore.xinj.xsrciin.nsg13_lv_pmos[ids]
.control
dc vdiff -60m 60m 1m
let into_iin = i(viin)*1e12
let sink_half = @n.xcore.xinj.xsinkiin.nsg13_lv_nmos[ids]*1e12
let source_half = -@n.xcore.xinj.xsrciin.nsg13_lv_pmos[ids]*1e12
meas dc source_pa find into_iin at=-60m
meas dc sink_pa find into_iin at=60m
meas dc balance_pa find into_iin at=0
meas dc sink_half_pa find sink_half at=0
meas dc source_half_pa find source_half at=0
.endc
.end
