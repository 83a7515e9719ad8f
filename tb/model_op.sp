fesca model: residual leakage at the integrate-phase operating point, over temperature and supply
.include tb/board.sp

vsup vdd 0 {vdd}
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xota vcm iin vout ib_ota vdd 0 fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb 0 vdd vrep vrep vdd 0 fesca_core

* bench-only holds of the integrate-phase operating point, as in the noise bench. The current
* that the hold carries into vout is the residual leakage that Cf would integrate.
lhold iin hold_l 1e18
vhold vout hold_l dc 0
lpin vrep vrep_pin 1e18
vpin vrep_pin 0 dc 0.3
iprobe 0 vrep dc 0 ac 1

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

.control
set temperatures = ( 0 27 70 )
set supplies = ( 1.08 1.2 1.32 )
set levels = ( 0 0.28 0.56 )

foreach celsius $temperatures
  option temp=$celsius
  foreach supply $supplies
    alter vsup dc=$supply
    alter vpdob dc=$supply
    alter vmrstb dc=$supply
    alter vrrstb dc=$supply
    alter vinj dc=$supply
    foreach held $levels
      alter vhold dc=$held
      dc vpin 0.2 0.4 0.5m
      meas dc vbalance when i(vpin)=0
      alter vpin dc=$&vbalance
      op
      let residual = i(vhold)*1e12
      set point = "temp=$celsius vdd=$supply vout=$&v(vout) iin=$&v(iin) vrep=$&v(vrep) residual_pa=$&residual"

* the loop seen from vrep: conductance well under its crossover, capacitance well above it
      ac dec 1 0.01 1meg
      let admittance = 1/v(vrep)
      let conductance = real(admittance[0])
      let capacitance = imag(admittance[8])/(2*pi*frequency[8])
      echo "point $point loop_g_s=$&conductance vrep_c_f=$&capacitance"
      destroy all
    end
  end
end
.endc
.end
