.include ip/fesca_bias.sp
.include ip/fesca_core.sp
.include ip/fesca_ota.sp
.include tb/board.sp

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin oa ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb rng rngb vrep vrep vdd 0 fesca_core

* probe between the OTA output and the vout net
vprobe oa vout dc 0 ac 1
iprobe 0 oa dc 0 ac 0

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
isense snode 0 dc 50p
xadc vout ready hold vdda 0 board_adc

xrefs vcm ibias 0 board_refs
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vready ready 0 0
vmrst mrst 0 {vdd}
vmrstb mrstb 0 0
vrrst rrst 0 {vdd}
vrrstb rrstb 0 0
vinj inj 0 {vdd}
vinjb injb 0 0
vrng rng 0 {hi*vdd}
vrngb rngb 0 {(1-hi)*vdd}

.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames

* reset phase: both gates closed
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 100meg
let vx1 = v(oa)
let ix1 = i(vprobe)
set first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
let vx1 = {$first}.vx1
let ix1 = {$first}.ix1
let vx2 = v(oa)
let ix2 = i(vprobe)
wrdata reset.dat vx1 ix1 vx2 ix2

* integrate phase, vout held at 0.3 V
alter vmrst dc=0
alter vmrstb dc=$&vddc
alter vrrst dc=0
alter vrrstb dc=$&vddc
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 100meg
let vx1 = v(oa)
let ix1 = i(vprobe)
set first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
let vx1 = {$first}.vx1
let ix1 = {$first}.ix1
let vx2 = v(oa)
let ix2 = i(vprobe)
wrdata integrate_low.dat vx1 ix1 vx2 ix2

* integrate phase, vout held at 0.86 V
alter vhold dc=0.56
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 100meg
let vx1 = v(oa)
let ix1 = i(vprobe)
set first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
let vx1 = {$first}.vx1
let ix1 = {$first}.ix1
let vx2 = v(oa)
let ix2 = i(vprobe)
wrdata integrate_high.dat vx1 ix1 vx2 ix2
.endc
