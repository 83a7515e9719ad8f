fesca noise: output noise in the integrate phase and sampled noise of the reset phase
.include tb/board.sp
.options sparse

* integrate phase held by a bench-only inductor and a DC source across Cf. 1e18 H rather than
* 1 TH puts its resonance with Cf near 0.1 mHz, under the window's band.
vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb 0 vdd vrep vrep vdd 0 fesca_core
lhold iin hold_l 1e18
vhold vout hold_l dc 0

* bench-only pin of the replica node's DC level, set by a sweep to where it carries no current,
* because the closed cancellation loop's operating point fails at slow. 1e18 H keeps its
* resonance with Crep near 0.4 mHz, far under the loop's crossover.
lpin vrep vrep_pin 1e18
vpin vrep_pin 0 dc 0.3

xsense iin snode 0 board_sense
isense snode 0 dc 50p ac 1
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

.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep)
noise v(vout) isense dec 20 0.1 1g
setplot noise1
wrdata noise_low.dat onoise_spectrum inoise_spectrum
alter vhold dc=0.56
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
op
print v(vout) v(iin) v(vrep)
noise v(vout) isense dec 20 0.1 1g
setplot noise3
wrdata noise_high.dat onoise_spectrum inoise_spectrum
alter vhold dc=0
alter vmrst dc=$&vddc
alter vmrstb dc=0
alter vrrst dc=$&vddc
alter vrrstb dc=0
dc vpin 0.2 0.4 0.5m
meas dc vbalance when i(vpin)=0
alter vpin dc=$&vbalance
noise v(vout,iin) isense dec 20 0.1 1g
setplot noise5
wrdata noise_reset.dat onoise_spectrum
.endc
.end
