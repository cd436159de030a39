* squelchtap

* Each block on its own supply, as the benches feed them
.subckt squelchtap_blocks vdd_seq vdd_bias vdd_delay vdd_edge vdd_out vss clk rst_n req pol trim0 trim1 trim2 ibias
+ outp outn busy
xseq vdd_seq vss clk rst_n req pol bias_en arm fire pol_q busy sequencer
xcore vdd_bias vdd_delay vdd_edge vdd_out vss ibias bias_en trim0 trim1 trim2 fire arm pol_q outp outn pg_core

* Estimated wire loads from the sequencer to the core, about 60 um each
Cwbias_en bias_en vss 8f
Cwarm arm vss 8f
Cwfire fire vss 8f
Cwpol_q pol_q vss 8f
.ends squelchtap_blocks

* The IP with one supply
.subckt squelchtap vdd vss clk rst_n req pol trim0 trim1 trim2 ibias outp outn busy
xblocks vdd vdd vdd vdd vdd vss clk rst_n req pol trim0 trim1 trim2 ibias outp outn busy squelchtap_blocks
.ends squelchtap
