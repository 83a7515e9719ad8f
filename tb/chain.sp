fesca chain: wake from power-down, then windows at 0, 25, 50, 75 and 100 pA
.include ip/fesca.sp
.include tb/board.sp

* first window start after pd release, frame of 1007 cycles, current steps inside the reset state
.param t0=192u frame=10.07m tstep=45u

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xdut vdd 0 iin vcm ibias clk pd cancel_en vout ready fesca

* sense device
xsense iin snode 0 board_sense
isense snode 0 pwl(0 0
+ {t0+frame-tstep} 0 {t0+frame-tstep+1u} 25p
+ {t0+2*frame-tstep} 25p {t0+2*frame-tstep+1u} 50p
+ {t0+3*frame-tstep} 50p {t0+3*frame-tstep+1u} 75p
+ {t0+4*frame-tstep} 75p {t0+4*frame-tstep+1u} 100p)

* references, clock and pads
xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

* ADC sampling switch
xadc vout ready hold vdda 0 board_adc

.save v(vout) v(ready) v(vdd)
.csparam tstop={t0+4*frame+10.05m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop
linearize v(vout) v(ready) v(vdd)
wrdata chain.dat v(vout) v(ready) v(vdd)
.endc
.end
