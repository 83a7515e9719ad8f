.include ip/fesca.sp
.include tb/board.sp

* first window start after pd release; the sense current falls 0.1 ms before the quiet fit starts
.param t0=192u tfall=5.9m

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xdut vdd 0 iin vcm ibias clk pd cancel_en vout ready fesca

xsense iin snode 0 board_sense
isense snode 0 pwl(0 0 100u 0 101u 100p {t0+tfall} 100p {t0+tfall+10u} 0)

ibsrc 0 ibias dc 100n
vvcm vcm_s 0 0.3
xrvcm vcm_s vcm 0 rhigh w=0.5u l=3.5u
vclk clk_s 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
xpclk clk_s clk 0 board_pad
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0)
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

xadc vout ready hold vdda 0 board_adc

.save v(vout) v(ready) v(vdd) v(xdut.mrst)
.control
set wr_singlescale
set wr_vecnames
tran 1u {t0+10.03m}
linearize v(vout) v(ready) v(vdd) v(xdut.mrst)
wrdata leakage.dat v(vout) v(xdut.mrst) v(ready) v(vdd)
.endc
