fesca rail_dip: dip of vdd_seq at the clock edges, routed sequencer behind the header of fesca_ctrl
.include tb/board.sp
.include build/flow/fesca_seq.sp

* The supply bench ties vdd_seq to vdd, so the rail's dip at the clock edges is measured here,
* behind the header alone and without the analog blocks. pd falls at trel while clk is low, so
* rstn_seq rises at the second rising edge (22.5 us) and the count runs from the edge at 42.5 us.
* The rail is read from trest, before the falling edge at 12.5 us, to tstop, over six edges.
.param trel=1u trest=11.9u tstop=70u

vsup vdd 0 {vdd}
xctrl clk pd rstn_seq vdd_seq seq_mrst seq_rrst seq_inj seq_ready
+ mrst mrstb rrst rrstb inj injb pdo pdob vout ready vdd 0 fesca_ctrl
xseq clk rstn_seq cancel_en seq_mrst seq_rrst seq_inj seq_ready vdd_seq 0 fesca_seq

* wire loads as in fesca_analog
xw_clk clk 0 cparasitic c=100f
xw_pd pd 0 cparasitic c=100f
xw_vout vout 0 cparasitic c=20f
xw_mrst mrst 0 cparasitic c=5f
xw_mrstb mrstb 0 cparasitic c=5f
xw_rrst rrst 0 cparasitic c=5f
xw_rrstb rrstb 0 cparasitic c=5f
xw_inj inj 0 cparasitic c=5f
xw_injb injb 0 cparasitic c=5f
xw_pdo pdo 0 cparasitic c=5f
xw_pdob pdob 0 cparasitic c=5f
xw_ready ready 0 cparasitic c=10f
xw_vdd_seq vdd_seq 0 cparasitic c=200f
xw_seq_mrst seq_mrst 0 cparasitic c=3f
xw_seq_rrst seq_rrst 0 cparasitic c=3f
xw_seq_inj seq_inj 0 cparasitic c=3f
xw_seq_ready seq_ready 0 cparasitic c=3f

* pads
* The board's clock, half a microsecond later. With its first edge at 2 us, ngspice stopped at
* the edge at 62 us with steps of about 1e-19 s at every corner and at step bounds of 0.1, 0.09
* and 0.05 us, and ran through with that edge moved by 0.5 us or 3 ns.
vclk clk_s 0 pulse(0 {vdd} 2.5u 5n 5n 9.995u 20u)
xpclk clk_s clk 0 board_pad
vpd pd_s 0 pwl(0 {vdd} {trel} {vdd} {trel+5n} 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

.save v(vdd_seq) v(rstn_seq)
.csparam trest={trest} tstop={tstop}
.control
* the supply bench's step bound
tran 1u $&tstop 0 0.05u
meas tran vrest find v(vdd_seq) at=$&trest
meas tran vmin min v(vdd_seq) from=$&trest to=$&tstop
meas tran trst when v(rstn_seq)=0.6 rise=1
let dip = (vrest - vmin)*1e3
let rst = trst*1e6
echo "rail_dip_mv = $&dip"
echo "vdd_seq_min_v = $&vmin"
echo "vdd_seq_rest_v = $&vrest"
echo "rstn_seq_rise_us = $&rst"
.endc
.end
