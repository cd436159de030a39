* pg_core

.subckt pg_core vdd_bias vdd_delay vdd_edge vdd_out vss ibias bias_en trim0 trim1 trim2 fire arm pol_q outp outn

* Bias and delay line
xbias vdd_bias vss ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
xdelay vdd_delay vss bias_en fire vbn vcn t1 t2 t3 pg_delay

* Tap logic and output stage
xedge vdd_edge vss t1 t2 t3 arm pol_q tap_a tap_b tap_c tap_d pg_edge
xout vdd_out vss bias_en tap_a tap_b tap_c tap_d outp outn pg_output

* Estimated wire loads
* vbn and vcn run the length of the delay line, about 40 um each
Cwvbn vbn vss 6f
Cwvcn vcn vss 6f
* t1 to t3 are routed alike, so the delay taps stay equally loaded
Cwt1 t1 vss 2f
Cwt2 t2 vss 2f
Cwt3 t3 vss 2f
Cwtapa tap_a vss 3f
Cwtapb tap_b vss 3f
Cwtapc tap_c vss 3f
Cwtapd tap_d vss 3f
Cwen bias_en vss 4f
.ends pg_core
