* the macro on its board: supplies, references, clock, pd, cancel_en and range pads, sense port and ADC
.include ip/fesca.sp
.include tb/board.sp

* pd falls at trel (28 us) while clk is high, which is the synchroniser's first edge, so rstn_seq
* rises at the next rising edge (42 us). Wake and acquire take 5 and 2 cycles of 20 us, so the
* first window opens at t0 for that release. A frame is 505 cycles.
* A second-range frame is 30 cycles. The decks that include it bound the step at 5 us, not at the
* 1 us print step, because most steps between clock edges are spent at the bound. At typical that
* takes a tenth off a chain and moves its steps by at most 10 uV.
.param trel=28u t0=182u frame=10.1m frame_hi=0.6m

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xdut vdd 0 iin vcm ibias clk pd cancel_en range vout ready fesca

xsense iin snode 0 board_sense
xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} {trel} {vdd} {trel+5n} 0)
xppd pd_s pd 0 board_pad
xpcen cen_s cancel_en 0 board_pad
xprange range_s range 0 board_pad
xadc vout ready hold vdda 0 board_adc
