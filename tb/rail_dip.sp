fesca rail_dip: dip of vdd_seq at the clock edges, routed sequencer behind the header of fesca_ctrl
.include tb/board.sp
.include build/flow/fesca_seq.sp

* The supply bench covers the whole top, so the rail is taken here behind the header alone and
* without the analog blocks. pd falls at trel while clk is low, so rstn_seq rises at the second
* rising edge (22 us) and the first window opens at 162 us with the count's load. The rail is read
* from trest, before the falling edge at 12 us, to twake for the wake and acquire edges, and to
* tend, 5 us past the window's start.
* A second pd pulse from tback for tpulse, and the sweep's later stops, come in through tback,
* tpulse, tend and tlate.
.param trel=1u trest={trel+10.9u} twake={trel+150u} tend={trel+166u} tlate=0 tback=1 tpulse=20u pulse=0

vsup vdd 0 {vdd}
xctrl clk pd rstn_seq vdd_seq seq_mrst seq_rrst seq_inj seq_ready seq_range
+ mrst mrstb rrst rrstb inj injb rng rngb pdo pdob vout ready vdd 0 fesca_ctrl
xseq clk rstn_seq cancel_en range seq_mrst seq_rrst seq_inj seq_ready seq_range vdd_seq 0 fesca_seq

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
xw_range range 0 cparasitic c=100f
xw_rng rng 0 cparasitic c=5f
xw_rngb rngb 0 cparasitic c=5f
xw_pdo pdo 0 cparasitic c=5f
xw_pdob pdob 0 cparasitic c=5f
xw_ready ready 0 cparasitic c=10f
xw_vdd_seq vdd_seq 0 cparasitic c=200f
xw_seq_mrst seq_mrst 0 cparasitic c=3f
xw_seq_rrst seq_rrst 0 cparasitic c=3f
xw_seq_inj seq_inj 0 cparasitic c=3f
xw_seq_ready seq_ready 0 cparasitic c=3f
xw_seq_range seq_range 0 cparasitic c=3f

* pads
xclk clk 0 board_clock
vpd pd_s pd_back pwl(0 {vdd} {trel} {vdd} {trel+5n} 0)
vback pd_back 0 pwl(0 0 {tback} 0 {tback+5n} {pulse*vdd} {tback+tpulse} {pulse*vdd} {tback+tpulse+5n} 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad
vrange range_s 0 0
xprange range_s range 0 board_pad

.save v(vdd_seq) v(rstn_seq) v(mrst) v(rrst) v(inj) v(ready)
.csparam trest={trest} twake={twake} tstop={tend+tlate}
.control
* the supply bench's step bound
tran 1u $&tstop 0 0.05u
meas tran vrest find v(vdd_seq) at=$&trest
meas tran vmin min v(vdd_seq) from=$&trest to=$&tstop
meas tran vwake min v(vdd_seq) from=$&trest to=$&twake
meas tran trst when v(rstn_seq)=0.6 rise=last
meas tran vrst find v(vdd_seq) when v(rstn_seq)=0.6 rise=last
meas tran mrst_low min v(mrst) from=0 to=trst
meas tran rrst_low min v(rrst) from=0 to=trst
meas tran inj_high max v(inj) from=0 to=trst
meas tran ready_high max v(ready) from=0 to=trst
let dip = (vrest - vmin)*1e3
let wake_dip = (vrest - vwake)*1e3
let rst = trst*1e6
echo "rail_dip_mv = $&dip"
echo "wake_dip_mv = $&wake_dip"
echo "vdd_seq_min_v = $&vmin"
echo "vdd_seq_rest_v = $&vrest"
echo "vdd_seq_at_rstn_v = $&vrst"
echo "rstn_seq_rise_us = $&rst"
echo "mrst_low_v = $&mrst_low"
echo "rrst_low_v = $&rrst_low"
echo "inj_high_v = $&inj_high"
echo "ready_high_v = $&ready_high"
.endc
.end
