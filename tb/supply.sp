fesca supply: active current inside the first window, then power-down current
.include ip/fesca.sp
.include tb/board.sp
.include build/flow/fesca_seq.sp

* The routed sequencer costs about 40 ms of CPU per time step, so the average is short.
* Active takes five cycles of the integrate phase, which opens at t0, and starts between edges.
* Power-down is the operating point, where every source holds its value at time 0 and pd is high.
* The rail's 14 pF would take milliseconds to decay through the sequencer's leakage, and the
* header leaks more once it has.
.param t0=182u

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}

* the routed sequencer on its rail, in place of the logic model inside fesca
xdut vdd 0 iin vcm ibias clk pd cancel_en range vout ready
+ rstn_seq seq_mrst seq_rrst seq_inj seq_ready seq_range vdd_seq mrst fesca_analog
xseq clk rstn_seq cancel_en range seq_mrst seq_rrst seq_inj seq_ready seq_range vdd_seq 0 fesca_seq

xsense iin snode 0 board_sense
isense snode 0 dc 50p

xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad
vrange range_s 0 0
xprange range_s range 0 board_pad

xadc vout ready hold vdda 0 board_adc

.save v(vout) v(vdd_seq) i(vsup)
.csparam tact0={t0+22.5u} tact1={t0+122.5u} tstop={t0+132.5u}
.control
op
let down = -i(vsup)*1e9
let vrail = v(vdd_seq)
echo "ipd_na = $&down"
echo "vdd_seq_pd_v = $&vrail"
tran 1u $&tstop 0 0.05u
meas tran iact avg i(vsup) from=$&tact0 to=$&tact1
meas tran vmin min v(vdd_seq) from=$&tact0 to=$&tact1
let active = -iact*1e6
echo "iactive_ua = $&active"
echo "vdd_seq_active_min_v = $&vmin"
.endc
.end
