fesca ota_loop: integrator loop gain by a Tian probe at the OTA output, reset and integrate phases
.include tb/board.sp

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin oa ib_ota vdd 0 fesca_ota
xcore iin vout ib_core mrst mrstb rrst rrstb inj injb vdd 0 fesca_core

* probe between the OTA output and the vout net
vprobe oa vout dc 0 ac 1
iprobe 0 oa dc 0 ac 0

* bench-only hold of the integrate-phase operating point
lhold iin hold_l 1T
vhold vout hold_l dc 0

xsense iin snode 0 board_sense
isense snode 0 dc 50p
xadc vout ready hold vdda 0 board_adc

ibsrc 0 ibias dc 100n
vvcm vcm_s 0 0.3
xrvcm vcm_s vcm 0 rhigh w=0.5u l=3.5u
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vready ready 0 0
vmrst mrst 0 {vdd}
vmrstb mrstb 0 0
vrrst rrst 0 {vdd}
vrrstb rrstb 0 0
vinj inj 0 {vdd}
vinjb injb 0 0

.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
foreach case reset integrate_low integrate_high
  if $case eq integrate_low
    alter vmrst dc=0
    alter vmrstb dc=$&vddc
    alter vrrst dc=0
    alter vrrstb dc=$&vddc
  end
  if $case eq integrate_high
    alter vhold dc=0.56
  end
  op
  print v(vout) v(iin)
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
  wrdata {$case}.dat vx1 ix1 vx2 ix2
end
.endc
.end
