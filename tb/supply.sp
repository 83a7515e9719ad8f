fesca supply: active current inside the first window, then power-down current
.include ip/fesca.sp
.include tb/board.sp

* pd rises 1.5 ms into the first window; each average runs over whole clock cycles
.param t0=192u ton=1.5m

vsup vdd 0 {vdd}
vboard vdda 0 {vdd}
xdut vdd 0 iin vcm ibias clk pd cancel_en vout ready fesca

xsense iin snode 0 board_sense
isense snode 0 dc 50p

xrefs vcm ibias 0 board_refs
xclk clk 0 board_clock
vpd pd_s 0 pwl(0 {vdd} 28u {vdd} 28.005u 0 {t0+ton} 0 {t0+ton+5n} {vdd})
xppd pd_s pd 0 board_pad
vcen cen_s 0 {vdd}
xpcen cen_s cancel_en 0 board_pad

xadc vout ready hold vdda 0 board_adc

.save v(vout) i(vsup)
.csparam tact0={t0+0.5m} tact1={t0+1.5m} tpd0={t0+ton+1m} tpd1={t0+ton+1.5m}
.csparam tstop={t0+ton+1.5m}
.control
tran 1u $&tstop
meas tran iact avg i(vsup) from=$&tact0 to=$&tact1
meas tran ipd avg i(vsup) from=$&tpd0 to=$&tpd1
let active = -iact*1e6
let down = -ipd*1e9
echo "iactive_ua = $&active"
echo "ipd_na = $&down"
.endc
.end
