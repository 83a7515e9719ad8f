fesca noise: output noise in the integrate phase and sampled noise of the reset phase
.include tb/board.sp
.options sparse

* integrate phase held by a bench-only 1 TH inductor and a DC source across Cf (open above 1 uHz)
vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout ib_core mrst mrstb rrst rrstb inj injb vdd 0 fesca_core
lhold iin hold_l 1T
vhold vout hold_l dc 0

xsense iin snode 0 board_sense
isense snode 0 dc 50p ac 1
xadc vout ready hold vdda 0 board_adc

ibsrc 0 ibias dc 100n
vvcm vcm_s 0 0.3
xrvcm vcm_s vcm 0 rhigh w=0.5u l=3.5u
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
op
print v(vout) v(iin) v(xcore.vrep)
noise v(vout) isense dec 20 0.1 1g
wrdata noise_low.dat onoise_spectrum
destroy all
alter vhold dc=0.56
op
print v(vout) v(iin)
noise v(vout) isense dec 20 0.1 1g
wrdata noise_high.dat onoise_spectrum
destroy all
alter vhold dc=0
alter vmrst dc=$&vddc
alter vmrstb dc=0
alter vrrst dc=$&vddc
alter vrrstb dc=0
noise v(vout,iin) isense dec 20 0.1 1g
wrdata noise_reset.dat onoise_spectrum
.endc
.end
