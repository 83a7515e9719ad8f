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
* run twice, so an identical device finds the level in the transient's operating point. Its drain
* is held at vcm, its drain current is drawn out of find_g and its gate current, up to 0.14 pA at
* fast, is put back, so exactly 100 pA leaves its drain.
* The fed-back drain current holds the copy's drain charge, which puts a negative Cdg on find_g,
* so cfind keeps the node's capacitance positive. The operating point failed at slow both with a
* high-gain servo here and with the copy's gate on egate, and ngspice's transient fallback then
* left the gate at the servo's bound or at 23 kV.
vfind find_d 0 0.3
vcopy find_g copy_g 0
xfind find_d copy_g 0 0 sg13_lv_nmos w=0.5u l=4u
ifind 0 find_g 100p
ffind find_g 0 vfind -1
fcopy 0 find_g vcopy 1
cfind find_g 0 1p

vcen cen_s 0 {vdd}
vrange range_s 0 0

.save v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst) v(snode) v(domain_g) i(vfind) i(vdomain)
.csparam tstop={trel+154u+frame+10.05m}
.csparam tpd0={trel-10u} tpd1={trel} vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 5u

* gate level and the copy's current
meas tran gate_v find v(domain_g) at=0
let copy_pa = -i(vfind)*1e12
meas tran find_pa find copy_pa at=0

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
