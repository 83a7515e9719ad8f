fesca inventory: each block's current into iin with the cancellation loop closed
* the leaves run as in the top with the gates open and vout held at 0.3 V and 0.86 V; the
* core's own parts are then run apart at the same node voltages to split its share

.include tb/board.sp
vsup vdd 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm ota_inn vout ib_ota vdd 0 fesca_ota
xcore core_iin vout vcm ib_core mrst mrstb rrst rrstb inj injb 0 vdd vrep vrep vdd 0 fesca_core
vota iin ota_inn dc 0
vcore iin core_iin dc 0

* bench-only holds of the integrate-phase operating point (see the noise bench)
lhold iin hold_l 1e18
vhold vout hold_l dc 0
lpin vrep vrep_pin 1e18
vpin vrep_pin 0 dc 0.3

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

* the core's parts apart, each iin pin on its own source
xpmain p_iin p_vout 0 vdd vdd 0 fesca_tgate
xperr p_err p_vrep p_drive p_bias vdd 0 fesca_erramp
xpinj p_drive2 p_vgn p_vgp p_vrep p_inj p_vcm p_bias vdd 0 vdd 0 fesca_injector
xppark p_drive2 p_vgn_park p_vgp_park p_vrep p_park p_vcm p_bias 0 vdd vdd 0 fesca_injector
vpiin p_iin 0 0.3
vperr p_err 0 0.3
vpinj p_inj 0 0.3
vppark p_park 0 0.3
vpvcm p_vcm 0 0.3
vpvout p_vout 0 0.3
vpvrep p_vrep 0 0.3
vpbias p_bias 0 0.6
vpdrive p_drive2 0 0.3

* the range circuit's iin side apart: the switch and the x clamp in each range, and the dummy on vrep
xprin1 p_rin1 0 p_rx1 0 sg13_hv_nmos w=1u l=0.45u
xprxc1 p_rx1 vdd p_vcm 0 sg13_hv_nmos w=0.3u l=0.45u
xprin2 p_rin2 vdd p_rx2 0 sg13_hv_nmos w=1u l=0.45u
xprxc2 p_rx2 0 p_vcm 0 sg13_hv_nmos w=0.3u l=0.45u
xprdum p_rdum 0 p_vcm 0 sg13_hv_nmos w=1u l=0.45u
vprin1 p_rin1 0 0.3
vprin2 p_rin2 0 0.3
vprdum p_rdum 0 0.3

* the OTA-input dummy apart, biased from the core's reference level like its own, with its gate at vrep
xpdummysrc p_dums p_bias vdd vdd sg13_lv_pmos w=21u l=2u ng=10
xpdummya p_dumd p_dgate p_dums p_dums sg13_lv_pmos w=0.5u l=1u ng=1
xpdummyb p_dumd p_dgate p_dums p_dums sg13_lv_pmos w=0.5u l=1u ng=1
xpdummyload p_dumd p_dumd 0 0 sg13_lv_nmos w=1u l=2u ng=1
vpdgate p_dgate 0 0.3

.control
* vout at 0.3 V
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
let node_iin = v(iin)
let node_vcm = v(vcm)
let node_vout = v(vout)
let node_vrep = v(vrep)
let node_bias = v(ib_core)
let node_drive = v(xcore.drive)
alter vpiin dc=$&node_iin
alter vperr dc=$&node_iin
alter vpinj dc=$&node_iin
alter vppark dc=$&node_iin
alter vpvcm dc=$&node_vcm
alter vpvout dc=$&node_vout
alter vpvrep dc=$&node_vrep
alter vpbias dc=$&node_bias
alter vpdrive dc=$&node_drive
alter vprin1 dc=$&node_iin
alter vprin2 dc=$&node_iin
alter vprdum dc=$&node_vrep
alter vpdgate dc=$&node_vrep
op
let ota_pa = -i(vota)*1e12
let core_pa = -i(vcore)*1e12
let main_pa = i(vpiin)*1e12
let erramp_pa = i(vperr)*1e12
let injector_pa = i(vpinj)*1e12
let parked_pa = i(vppark)*1e12
let range_first_pa = i(vprin1)*1e12
let range_dummy_pa = i(vprdum)*1e12
let range_second_pa = i(vprin2)*1e12
let dummy_pa = i(vpdgate)*1e12
let total_pa = ota_pa + core_pa
echo "vout_low_v = $&v(vout)"
echo "ota_input_low_pa = $&ota_pa"
echo "dummy_low_pa = $&dummy_pa"
echo "main_gate_low_pa = $&main_pa"
echo "erramp_input_low_pa = $&erramp_pa"
echo "injector_low_pa = $&injector_pa"
echo "parked_low_pa = $&parked_pa"
echo "range_first_low_pa = $&range_first_pa"
echo "range_dummy_low_pa = $&range_dummy_pa"
echo "range_second_low_pa = $&range_second_pa"
echo "core_low_pa = $&core_pa"
echo "total_low_pa = $&total_pa"

* vout at 0.86 V
alter vhold dc=0.56
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
let node_iin = v(iin)
let node_vcm = v(vcm)
let node_vout = v(vout)
let node_vrep = v(vrep)
let node_bias = v(ib_core)
let node_drive = v(xcore.drive)
alter vpiin dc=$&node_iin
alter vperr dc=$&node_iin
alter vpinj dc=$&node_iin
alter vppark dc=$&node_iin
alter vpvcm dc=$&node_vcm
alter vpvout dc=$&node_vout
alter vpvrep dc=$&node_vrep
alter vpbias dc=$&node_bias
alter vpdrive dc=$&node_drive
alter vprin1 dc=$&node_iin
alter vprin2 dc=$&node_iin
alter vprdum dc=$&node_vrep
alter vpdgate dc=$&node_vrep
op
let ota_pa = -i(vota)*1e12
let core_pa = -i(vcore)*1e12
let main_pa = i(vpiin)*1e12
let erramp_pa = i(vperr)*1e12
let injector_pa = i(vpinj)*1e12
let parked_pa = i(vppark)*1e12
let range_first_pa = i(vprin1)*1e12
let range_dummy_pa = i(vprdum)*1e12
let range_second_pa = i(vprin2)*1e12
let dummy_pa = i(vpdgate)*1e12
let total_pa = ota_pa + core_pa
echo "vout_high_v = $&v(vout)"
echo "ota_input_high_pa = $&ota_pa"
echo "dummy_high_pa = $&dummy_pa"
echo "main_gate_high_pa = $&main_pa"
echo "erramp_input_high_pa = $&erramp_pa"
echo "injector_high_pa = $&injector_pa"
echo "parked_high_pa = $&parked_pa"
echo "range_first_high_pa = $&range_first_pa"
echo "range_dummy_high_pa = $&range_dummy_pa"
echo "range_second_high_pa = $&range_second_pa"
echo "core_high_pa = $&core_pa"
echo "total_high_pa = $&total_pa"
.endc
.end
