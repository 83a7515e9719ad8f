fesca wake_sense: power-down release, then two windows, with an lv NMOS as the leaking domain
.include tb/macro.sp

* leaking domain
* The device draws from the start, through power-down and on, as the switched-off domain does.
* Its long channel keeps the current nearly independent of the drain voltage once iin is at vcm.
vdomain snode domain_d 0
xdomain domain_d domain_g 0 0 sg13_lv_nmos w=0.5u l=4u
egate domain_g 0 find_g 0 1

* gate level for 100 pA at vcm
* A dc sweep before the transient would spend the sequencer's co-simulation, which ngspice cannot
* run twice, so an identical device is servoed to 100 pA at 0.3 V in the transient's operating point.
* The servo is bounded to 0.5 V either side, because unbounded its operating point put the gate at -3 kV.
* Its output reaches the gate through 1 us of RC, so the gate takes a filtered level and not the
* gain-2000 stage's iteration scatter, and 1 nF on the drain keeps the loop stable behind the RC.
* The sense device draws from time 0 and no stimulus of the macro's bench is changed.
vfind_ref find_ref 0 0.3
ifind 0 find_d 100p
xfind find_d find_g 0 0 sg13_lv_nmos w=0.5u l=4u
bfind find_s 0 v=0.5*tanh(2000*(v(find_d)-v(find_ref)))
rfind find_s find_g 1meg
cfind_g find_g 0 1p
cfind_d find_d 0 1n

vcen cen_s 0 {vdd}
vrange range_s 0 0

.save v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst) v(snode) v(domain_g) v(find_d) i(vdomain)
.csparam tstop={trel+154u+frame+10.05m}
.csparam tpd0={trel-10u} tpd1={trel} vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 5u

* gate level and the servo's drain
meas tran gate_v find v(domain_g) at=0
meas tran find_drain_v find v(find_d) at=0

* domain current and drain voltage over the last 10 us of power-down
let half = vddc/2
let domain_pa = i(vdomain)*1e12
meas tran pd_sense_pa avg domain_pa from=$&tpd0 to=$&tpd1
meas tran pd_drain avg v(snode) from=$&tpd0 to=$&tpd1
let pd_drain_uv = pd_drain*1e6
echo "pd_drain_uv = $&pd_drain_uv"

* domain current over the first window
meas tran window_open when v(xdut.mrst)=$&half fall=1
meas tran window_close when v(ready)=$&half rise=1
meas tran window_sense_pa avg domain_pa from=$&window_open to=$&window_close

linearize v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
wrdata wake.dat v(vout) v(xdut.mrst) v(ready) v(pd) v(vdd)
.endc
.end
