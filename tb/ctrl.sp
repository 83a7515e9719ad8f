fesca ctrl: power-down release to rstn_seq, driver levels on both sides of the isolation
.include tb/board.sp
.include ip/fesca_tgate.sp

* pd falls at trel. The seq_* inputs sit at the opposite of their isolated values from the
* start, so the power-down levels show that the isolation holds, and they return at tseq.
.param trel=28u tseq=60u tend=80u

vsup vdd 0 {vdd}
vblock vdd vdd_ctrl dc 0
vboard vdda 0 {vdd}
xdut clk pd rstn_seq vdd_seq seq_mrst seq_rrst seq_inj seq_ready seq_range
+ mrst mrstb rrst rrstb inj injb rng rngb pdo pdob vout ready vdd_ctrl 0 fesca_ctrl

* clock and pads
xclk clk 0 board_clock
xw_clk clk 0 cparasitic c=100f
vpd pd_s 0 pwl(0 {vdd} {trel} {vdd} {trel+5n} 0)
xppd pd_s pd 0 board_pad
xw_pd pd 0 cparasitic c=100f

* sequencer outputs
vsmrst smrst 0 pwl(0 0 {tseq} 0 {tseq+5n} {vdd})
vsrrst srrst 0 pwl(0 0 {tseq} 0 {tseq+5n} {vdd})
vsinj sinj 0 pwl(0 {vdd} {tseq} {vdd} {tseq+5n} 0)
vsready sready 0 pwl(0 {vdd} {tseq} {vdd} {tseq+5n} 0)
vsrange srange 0 pwl(0 {vdd} {tseq} {vdd} {tseq+5n} 0)
xpmrst smrst seq_mrst 0 board_pad
xprrst srrst seq_rrst 0 board_pad
xpinj sinj seq_inj 0 board_pad
xpready sready seq_ready 0 board_pad
xprange srange seq_range 0 board_pad
xw_vdd_seq vdd_seq 0 cparasitic c=200f

* loads: both reset gates, the injector's enable and park gates, fesca_bias, the ADC switch
xmain gate_a gate_b mrst mrstb vdd 0 fesca_tgate
xreplica gate_a gate_b rrst rrstb vdd 0 fesca_tgate
vgate_a gate_a 0 0.3
vgate_b gate_b 0 0.3
xconnect inj_a inj inj_a 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xsenseen inj_a inj inj_a 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xparkn inj_a injb inj_a 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xparkp inj_b inj inj_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
vinj_a inj_a 0 0.3
vinj_b inj_b 0 {vdd}
* the range T-switch's gates: the iin switch, both clamps and the vout gate
xrin inj_a rng inj_a 0 sg13_hv_nmos w=1u l=0.45u
xrxc inj_a rngb inj_a 0 sg13_hv_nmos w=0.3u l=0.45u
xryc inj_a rngb inj_a 0 sg13_hv_nmos w=0.3u l=0.45u
xryn inj_a rng inj_a 0 sg13_lv_nmos w=2u l=0.13u
xryp inj_b rngb inj_b vdd sg13_lv_pmos w=4u l=0.13u
xbias ibias ib_ota ib_core pdo pdob vdd 0 fesca_bias
xrefs vcm ibias 0 board_refs
vota vdd ib_ota 0
vcore vdd ib_core 0
xadc adc_in ready hold vdda 0 board_adc
xw_mrst mrst 0 cparasitic c=5f
xw_mrstb mrstb 0 cparasitic c=5f
xw_rrst rrst 0 cparasitic c=5f
xw_rrstb rrstb 0 cparasitic c=5f
xw_inj inj 0 cparasitic c=5f
xw_injb injb 0 cparasitic c=5f
xw_rng rng 0 cparasitic c=5f
xw_rngb rngb 0 cparasitic c=5f
xw_pdo pdo 0 cparasitic c=5f
xw_pdob pdob 0 cparasitic c=5f
xw_ready ready 0 cparasitic c=10f

* vout held at its highest level, so the pull-down shows its on current and its leakage.
* The ADC switch has its own source, so that only the pull-down is counted.
vvout vout 0 0.86
vadc adc_in 0 0.86

.save v(pd) v(rstn_seq) v(mrst) v(mrstb) v(rrst) v(rrstb) v(inj) v(injb) v(ready) v(pdo) v(pdob)
+ v(rng) v(rngb) i(vvout) i(vblock) v(xdut.cken)
.csparam tdown0={trel-10u} tdown1={trel-1u} tup0={tseq-10u} tup1={tseq-1u}
.csparam tback0={tend-10u} tback1={tend-1u} tstop={tend} vddc={vdd}
.csparam tstill0={trel-10.5u} tstill1={trel-6.5u}
.control
tran 0.1u $&tstop

* release to rstn_seq, both at half the supply
let half = vddc/2
meas tran release trig v(pd) val=$&half fall=1 targ v(rstn_seq) val=$&half rise=1
meas tran gate_delay trig v(pd) val=$&half fall=1 targ v(xdut.cken) val=$&half rise=1

* worst low level and worst distance of a high level from vdd, over every driver and state.
* Both are taken from the vectors, because meas keeps only 7 digits of a level near vdd.
let down = (time ge tdown0)*(time le tdown1)
let up = (time ge tup0)*(time le tup1)
let back = (time ge tback0)*(time le tback1)
let low = 0
let drop = 0

* power-down, isolation forced against the seq_* inputs
foreach node mrstb rrstb inj ready pdob rng
  let level = vecmax(v($node)*down)
  if level > low
    let low = level
  end
end
foreach node mrst rrst injb pdo rngb
  let level = vecmax((vddc - v($node))*down)
  if level > drop
    let drop = level
  end
end

* running, every driver at its other level
foreach node mrst rrst injb pdo rngb
  let level = vecmax(v($node)*up)
  if level > low
    let low = level
  end
end
foreach node mrstb rrstb inj ready pdob rng
  let level = vecmax((vddc - v($node))*up)
  if level > drop
    let drop = level
  end
end

* running, seq_* back at their reset values
foreach node inj ready rng
  let level = vecmax(v($node)*back)
  if level > low
    let low = level
  end
end
foreach node mrst rrst rngb
  let level = vecmax((vddc - v($node))*back)
  if level > drop
    let drop = level
  end
end

* pull-down, on in power-down and off while running
* supply current with clk low, away from its edges, whose charge the average does not resolve
meas tran pull_on avg i(vvout) from=$&tdown0 to=$&tdown1
meas tran pull_off avg i(vvout) from=$&tup0 to=$&tup1
meas tran block_pd avg i(vblock) from=$&tstill0 to=$&tstill1

let release_us = release*1e6
let low_worst_uv = low*1e6
let high_worst_uv = drop*1e6
let pulldown_on_ua = -pull_on*1e6
let pulldown_off_fa = -pull_off*1e15
let ipd_na = block_pd*1e9
let gate_delay_ns = gate_delay*1e9
echo "release_us = $&release_us"
echo "low_worst_uv = $&low_worst_uv"
echo "high_worst_uv = $&high_worst_uv"
echo "pulldown_on_ua = $&pulldown_on_ua"
echo "pulldown_off_fa = $&pulldown_off_fa"
echo "ipd_na = $&ipd_na"
echo "pd_to_clock_gate_ns = $&gate_delay_ns"
.endc
.end
