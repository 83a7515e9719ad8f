fesca cancel_loop: cancellation loop gain by a Tian probe at the error amplifier's replica input
.include tb/board.sp

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb 0 vdd vrep vrep_sense vdd 0 fesca_core

* probe from the replica node into the amplifier input
vprobe vrep vrep_sense dc 0 ac 1
iprobe 0 vrep dc 0 ac 0

* bench-only hold of the integrate-phase operating point across Cf. 1e18 H rather than 1 TH puts
* its resonance with Cf near 0.1 mHz, under every loop and noise band of interest.
lhold iin hold_l 1e18
vhold vout hold_l dc 0

* bench-only pin of the replica node's DC level, set by a sweep to where it carries no current,
* because the closed cancellation loop's operating point fails at slow. 1e18 H keeps its
* resonance with Crep near 0.4 mHz, far under the loop's crossover.
lpin vrep vrep_pin 1e18
vpin vrep_pin 0 dc 0.3

xsense iin snode 0 board_sense
isense snode 0 dc 0
xadc vout ready hold vdda 0 board_adc

xrefs vcm ibias 0 board_refs
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vready ready 0 0
vmrst mrst 0 0
vmrstb mrstb 0 {vdd}
vrrst rrst 0 0
vrrstb rrstb 0 {vdd}
vinj inj 0 {vdd}
vinjb injb 0 0

.control
set wr_singlescale
set wr_vecnames

* vout at 0.3 V
alter vprobe acmag=1
alter iprobe acmag=0
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep) v(xcore.vgn) v(xcore.vgp)
ac dec 40 0.1 10meg
let vx1 = v(vrep)
let ix1 = i(vprobe)
set first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 0.1 10meg
let vx1 = {$first}.vx1
let ix1 = {$first}.ix1
let vx2 = v(vrep)
let ix2 = i(vprobe)
wrdata cancel_low.dat vx1 ix1 vx2 ix2

* vout at 0.86 V
alter vhold dc=0.56
alter vprobe acmag=1
alter iprobe acmag=0
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep) v(xcore.vgn) v(xcore.vgp)
ac dec 40 0.1 10meg
let vx1 = v(vrep)
let ix1 = i(vprobe)
set first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 0.1 10meg
let vx1 = {$first}.vx1
let ix1 = {$first}.ix1
let vx2 = v(vrep)
let ix2 = i(vprobe)
wrdata cancel_high.dat vx1 ix1 vx2 ix2
.endc
.end
