fesca rail_charge: charge drawn from vdd_seq at each clock edge, routed sequencer on an ideal rail
.include tb/board.sp
.include build/flow/fesca_seq.sp
.include ip/fesca_ctrl.sp

* The rail is an ideal source in place of the header, so the charge of an edge is the integral
* of its current. Each 5 ns clock edge takes about 400 time points and the rest of a half period
* about ten, so the run time follows the number of edges rather than the period. At 2 MHz the
* first frame (510 cycles from the release) and the next window's start fit in one transient,
* and each edge still has 200 ns of quiet after it for reading the quiescent current.
* rst_n rises a quarter period after the third rising edge, so the fourth rising edge is
* cycle 1, and the run ends in the high phase of cycle ncycles+1.
.param tclk=0.5u tfirst=1u ncycles=515
.param trel={tfirst+2.25*tclk} tstop={tfirst+(ncycles+3.25)*tclk} tmax={tclk/20}

vsup vdd 0 {vdd}
vrail vdd_seq 0 {vdd}
xseq clk rst_n cancel_en seq_mrst seq_rrst seq_inj seq_ready vdd_seq 0 fesca_seq

* wire loads as in fesca_analog
xw_clk clk 0 cparasitic c=100f
xw_seq_mrst seq_mrst 0 cparasitic c=3f
xw_seq_rrst seq_rrst 0 cparasitic c=3f
xw_seq_inj seq_inj 0 cparasitic c=3f
xw_seq_ready seq_ready 0 cparasitic c=3f

* The outputs drive the isolation gates of fesca_ctrl, which stay on vdd with rstn_seq high.
xisom seq_mrst 0 mrst_n vdd 0 fesca_ctrl_nor2
xisor seq_rrst 0 rrst_n vdd 0 fesca_ctrl_nor2
xisoi seq_inj vdd inj_n vdd 0 fesca_ctrl_nand2
xisoy seq_ready vdd ready_n vdd 0 fesca_ctrl_nand2

* clock, reset release and pads
vclk clk_s 0 pulse(0 {vdd} {tfirst} 5n 5n {tclk/2-5n} {tclk})
xpclk clk_s clk 0 board_pad
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

.save i(vrail) v(clk) v(rst_n) v(seq_mrst) v(seq_rrst) v(seq_inj) v(seq_ready)
.save v(xseq.count_0) v(xseq.count_1) v(xseq._001_) v(xseq.count_3) v(xseq.count_4)
.save v(xseq.count_5) v(xseq.count_6) v(xseq.count_7) v(xseq.count_8)
.save v(xseq.cancel_meta) v(xseq.cancel_sync)
.csparam tstop={tstop} tmax={tmax}
.control
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax
let irail = -i(vrail)
wrdata rail_charge.dat irail v(clk) v(rst_n) v(seq_mrst) v(seq_rrst) v(seq_inj) v(seq_ready)
+ v(xseq.count_0) v(xseq.count_1) v(xseq._001_) v(xseq.count_3) v(xseq.count_4)
+ v(xseq.count_5) v(xseq.count_6) v(xseq.count_7) v(xseq.count_8)
+ v(xseq.cancel_meta) v(xseq.cancel_sync)
.endc
.end
