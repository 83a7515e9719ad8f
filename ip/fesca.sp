.subckt fesca vdd vss iin vcm ibias clk pd cancel_en range vout ready
xanalog vdd vss iin vcm ibias clk pd cancel_en range vout ready
+ rstn_seq seq_mrst seq_rrst seq_inj seq_ready seq_range vdd_seq mrst fesca_analog

* sequencer
* The bridges work against ground, so vss must be the deck's node 0.
* d_cosim maps the vectors onto the module's ports in declaration order, inputs first
* (clk rst_n cancel_en range) and then outputs (main_rst rep_rst inj_en ready range_hi).
aseq_in [clk rstn_seq cancel_en range] [clk_d rstn_seq_d cancel_en_d range_d] fesca_seq_in
aseq [clk_d rstn_seq_d cancel_en_d range_d] [seq_mrst_d seq_rrst_d seq_inj_d seq_ready_d seq_range_d]
+ fesca_seq_logic
aseq_out [seq_mrst_d seq_rrst_d seq_inj_d seq_ready_d seq_range_d]
+ [seq_mrst seq_rrst seq_inj seq_ready seq_range] fesca_seq_out
.model fesca_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model fesca_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fesca_seq.vvp"]
.model fesca_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends fesca

* everything of the top but the sequencer, which sits on vdd_seq between rstn_seq and seq_*
* mrst is brought out so that benches keep probing it as xdut.mrst
.subckt fesca_analog vdd vss iin vcm ibias clk pd cancel_en range vout ready
+ rstn_seq seq_mrst seq_rrst seq_inj seq_ready seq_range vdd_seq mrst

xbias ibias ib_ota ib_core pdo pdob vdd vss fesca_bias
xota vcm iin vout ib_ota vdd vss fesca_ota
xcore iin vout vcm ib_core mrst mrstb rrst rrstb inj injb rng rngb vrep vrep vdd vss fesca_core
xctrl clk pd rstn_seq vdd_seq seq_mrst seq_rrst seq_inj seq_ready seq_range
+ mrst mrstb rrst rrstb inj injb rng rngb pdo pdob vout ready vdd vss fesca_ctrl

* wire loads
xw_clk clk vss cparasitic c=100f
xw_pd pd vss cparasitic c=100f
xw_vout vout vss cparasitic c=20f
xw_mrst mrst vss cparasitic c=5f
xw_mrstb mrstb vss cparasitic c=5f
xw_rrst rrst vss cparasitic c=5f
xw_rrstb rrstb vss cparasitic c=5f
xw_inj inj vss cparasitic c=5f
xw_injb injb vss cparasitic c=5f
xw_range range vss cparasitic c=100f
xw_rng rng vss cparasitic c=5f
xw_rngb rngb vss cparasitic c=5f
xw_pdo pdo vss cparasitic c=5f
xw_pdob pdob vss cparasitic c=5f
xw_ready ready vss cparasitic c=10f

* sequencer rail and outputs
xw_vdd_seq vdd_seq vss cparasitic c=200f
xw_seq_mrst seq_mrst vss cparasitic c=3f
xw_seq_rrst seq_rrst vss cparasitic c=3f
xw_seq_inj seq_inj vss cparasitic c=3f
xw_seq_ready seq_ready vss cparasitic c=3f
xw_seq_range seq_range vss cparasitic c=3f

.ends fesca_analog
