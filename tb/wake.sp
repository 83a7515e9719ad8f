fesca wake: power-down release, then two windows at 100 pA
.include ip/fesca.sp
.include tb/board.sp

.param t0=192u frame=10.07m

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xdut vdd 0 iin vcm ibias clk pd cancel_en vout ready fesca

xsense iin snode 0 board_sense
isense snode 0 dc 100p

xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

xadc vout ready hold vdda 0 board_adc

.save v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
.csparam tstop={t0+frame+10.03m}
.control
set wr_singlescale
set wr_vecnames
tran 1u $&tstop
linearize v(vout) v(ready) v(vdd) v(pd) v(xdut.mrst)
wrdata wake.dat v(vout) v(xdut.mrst) v(ready) v(pd) v(vdd)
.endc
.end
