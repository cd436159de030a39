* pg_delay alone, woken from sleep, with bench neighbours
.include delay_fixtures.spice

* Supplies: the block, and the bench's own buffer
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Wake at 1 ns from the sleeping operating point through a bench source
* resistance; fire follows after the sequencer's shortest interval, then
* again 20 ns later
Ven enable_src 0 PWL(0 0 1n 0 1.1n {vdd})
Ren enable_src bias_en 1k
Vfire fire_src 0 PWL(0 0 12n 0 12.05n {vdd} 20n {vdd} 20.05n 0 32n 0 32.05n {vdd})
Xfire fire_src 0 0 vbench vbench fire sky130_fd_sc_hd__buf_2

* Bias from the code-0 copy of pg_bias and the bench current
Ibias 0 ibias {ibias}
Cpin ibias 0 0.25p
Xbias vdd 0 ibias bias_en vbn vcn bias_code0

Xdelay vdd 0 bias_en fire vbn vcn t1 t2 t3 pg_delay

* Load each tap as pg_edge's input does
Xload1 vdd 0 t1 edge_input
Xload2 vdd 0 t2 edge_input
Xload3 vdd 0 t3 edge_input

.control
set num_threads=1
save v(vdd) v(fire) v(t1) v(t2) v(t3) v(vbn) v(vcn)
tran 2p 35.5n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let half = vsupply / 2

* Tap crossings of the pulse after the wake (A) and of the one 20 ns later (B)
meas tran a1 when v(t1)=half rise=1 from=12n
meas tran a3 when v(t3)=half rise=1 from=12n
meas tran b1 when v(t1)=half rise=1 from=32n
meas tran b3 when v(t3)=half rise=1 from=32n
meas tran fire_a when v(fire)=half rise=1 from=12n
let stage = (a3 - a1) * 0.5e12
let stage_later = (b3 - b1) * 0.5e12
let shift = 100 * (stage - stage_later) / stage_later
let first_ps = (a1 - fire_a) * 1e12
echo "stage_ps_code0 = $&stage"
echo "stage_ps_code0_later = $&stage_later"
echo "wake_shift_pct = $&shift"
echo "fire_to_t1_ps = $&first_ps"

* Bias levels when fire rises
meas tran vbn_fire find v(vbn) at=12n
meas tran vcn_fire find v(vcn) at=12n
let vbn_mv = vbn_fire * 1e3
let vcn_mv = vcn_fire * 1e3
echo "vbn_mv = $&vbn_mv"
echo "vcn_mv = $&vcn_mv"
meas tran vbn_settled find v(vbn) at=31n
meas tran vcn_settled find v(vcn) at=31n
let vbn_settled_mv = vbn_settled * 1e3
let vcn_settled_mv = vcn_settled * 1e3
echo "vbn_settled_mv = $&vbn_settled_mv"
echo "vcn_settled_mv = $&vcn_settled_mv"
.endc
.end
