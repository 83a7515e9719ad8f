fesca supply: active current inside the first window, then power-down current
.include ip/fesca.sp
.include tb/board.sp
.include build/flow/fesca_seq.sp

* The routed sequencer costs about 40 ms of CPU per time step, so the averages are short.
* Active takes five cycles of the integrate phase, which opens at t0. pd rises ton after t0,
* and power-down takes 50 us once vdd_seq has decayed. Each average starts between edges.
.param t0=182u ton=132.5u tdecay=150u

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}

* the routed sequencer on its rail, in place of the logic model inside fesca
xdut vdd 0 iin vcm ibias clk pd cancel_en vout ready
+ rstn_seq seq_mrst seq_rrst seq_inj seq_ready vdd_seq mrst fesca_analog
xseq clk rstn_seq cancel_en seq_mrst seq_rrst seq_inj seq_ready vdd_seq 0 fesca_seq

* bench-only tie of vdd_seq to vdd through 1 ohm from 1 us after pd falls until pd rises
* Behind the header alone, Newton at a clock edge can swing vdd_seq until the kit's PSP model
* returns NaN, and ngspice restarts every shorter step from that solution, so the run stops
* with "timestep too small" (252 us at typical). The tie leaves the average unchanged, because
* the header's mean drop is 0.1 mV, and it is released before the rail decays. tb/rail_dip.sp
* measures the dip at the edges.
vtie tie 0 pwl(0 0 29u 0 30u 1 {t0+ton} 1 {t0+ton+1u} 0)
btie vdd vdd_seq i=v(tie)*(v(vdd)-v(vdd_seq))

xsense iin snode 0 board_sense
isense snode 0 dc 50p

xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0 {t0+ton} 0 {t0+ton+5n} {vdd})
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

xadc vout ready hold vdda 0 board_adc

.save v(vout) v(vdd_seq) i(vsup)
.csparam tact0={t0+22.5u} tact1={t0+122.5u} tpd0={t0+ton+tdecay} tpd1={t0+ton+tdecay+50u}
.csparam tstop={t0+ton+tdecay+50u}
.control
* Steps are held to 0.05 us. From longer steps into a clock edge, Newton fails with
* "timestep too small" even with the tie (at 0.25 us and 1 us at the 100 kHz clock, and at
* 0.1 us at the 62 us edge at 50 kHz).
tran 1u $&tstop 0 0.05u
meas tran iact avg i(vsup) from=$&tact0 to=$&tact1
meas tran ipd avg i(vsup) from=$&tpd0 to=$&tpd1
meas tran vrail find v(vdd_seq) at=$&tpd0
let active = -iact*1e6
let down = -ipd*1e9
echo "iactive_ua = $&active"
echo "ipd_na = $&down"
echo "vdd_seq_pd_v = $&vrail"
.endc
.end
