fesca bias: mirror output currents into their diode loads, then the power-down cut
.include tb/board.sp

* pd rises at tpd; each average runs over a settled stretch of one state
.param tpd=100u

vsup vdd 0 {vdd}
vblock vdd vdd_bias dc 0
xdut ibias ib_ota ib_core pd pdb vdd_bias 0 fesca_bias
xrefs vcm ibias 0 board_refs

* loads: the OTA's and the core's PMOS diodes, each on its own supply sense
vota vdd ota_s dc 0
xota_diode ib_ota ib_ota ota_s ota_s sg13_lv_pmos w=2u l=2u ng=1
vcore vdd core_s dc 0
xcore_diode ib_core ib_core core_s core_s sg13_lv_pmos w=5u l=2u ng=10
xw_ota ib_ota 0 cparasitic c=20f
xw_core ib_core 0 cparasitic c=20f

* power-down drive through the pads, 5 ns edges
vpd pd_s 0 pwl(0 0 {tpd} 0 {tpd+5n} {vdd})
xppd pd_s pd 0 board_pad
vpdb pdb_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd+5n} 0)
xppdb pdb_s pdb 0 board_pad

.save i(vblock) i(vota) i(vcore) v(ibias)
.csparam ton0={tpd-40u} ton1={tpd-5u} toff0={tpd+50u} toff1={tpd+100u} tstop={tpd+100u}
.control
tran 0.1u $&tstop
meas tran ota avg i(vota) from=$&ton0 to=$&ton1
meas tran core avg i(vcore) from=$&ton0 to=$&ton1
meas tran block avg i(vblock) from=$&ton0 to=$&ton1
meas tran vref avg v(ibias) from=$&ton0 to=$&ton1
meas tran ota_pd avg i(vota) from=$&toff0 to=$&toff1
meas tran core_pd avg i(vcore) from=$&toff0 to=$&toff1
meas tran block_pd avg i(vblock) from=$&toff0 to=$&toff1
let iota_na = ota*1e9
let icore_na = core*1e9
let ivdd_na = block*1e9
let vibias_v = vref
let iota_pd_pa = ota_pd*1e12
let icore_pd_pa = core_pd*1e12
let ipd_na = block_pd*1e9
echo "iota_na = $&iota_na"
echo "icore_na = $&icore_na"
echo "ivdd_na = $&ivdd_na"
echo "vibias_v = $&vibias_v"
echo "iota_pd_pa = $&iota_pd_pa"
echo "icore_pd_pa = $&icore_pd_pa"
echo "ipd_na = $&ipd_na"
.endc
.end
