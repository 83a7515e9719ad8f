fesca cancel: the leakage window with cancel_en high, then again with it low
.include ip/fesca.sp
.include tb/board.sp

* cancel_en falls 8 ms into the first window and must act only from the following reset
.param t0=192u frame=10.07m tfall=5.9m toff=8m

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xdut vdd 0 iin vcm ibias clk pd cancel_en vout ready fesca

xsense iin snode 0 board_sense
isense snode 0 pwl(0 0 100u 0 101u 100p {t0+tfall} 100p {t0+tfall+10u} 0
+ {t0+frame-45u} 0 {t0+frame-44u} 100p {t0+frame+tfall} 100p {t0+frame+tfall+10u} 0)

xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 pwl(0 {vdd} {t0+toff} {vdd} {t0+toff+5n} 0)
xpcen cen_s cancel_en 0 board_pad

xadc vout ready hold vdda 0 board_adc

.save v(vout) v(ready) v(vdd) v(xdut.mrst)
.csparam tstop={t0+frame+10.03m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop
linearize v(vout) v(ready) v(vdd) v(xdut.mrst)
wrdata cancel.dat v(vout) v(xdut.mrst) v(ready) v(vdd)
.endc
.end
