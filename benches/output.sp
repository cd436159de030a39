* pg_output alone into the pad load

.include pad_load.spice

* Supplies: the output stage, and the bench's own buffers
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Header enabled through a bench source resistance
Ven bias_en_src 0 {vdd}
Ren bias_en_src bias_en 1k

* Tap commands are active-high steps as pg_edge gives them: A, then B with C
* one lobe later, then D, and all four fall together. Each passes buf_2 and
* buf_8 into four buf_16 in parallel, whose 64 um of pull-up match pg_edge's
* 60 um output pfet, so the commands rise in about its 75 ps.
.param lobe = 95p
.param first = 1n
.param edge = 20p
.param release = 3n
.param t1 = {first}
.param t2 = {first + lobe}
.param t3 = {first + 2 * lobe}
Va a_src 0 PWL(0 0 {t1} 0 {t1 + edge} {vdd} {release} {vdd} {release + edge} 0)
Vb b_src 0 PWL(0 0 {t2} 0 {t2 + edge} {vdd} {release} {vdd} {release + edge} 0)
Vc c_src 0 PWL(0 0 {t2} 0 {t2 + edge} {vdd} {release} {vdd} {release + edge} 0)
Vd d_src 0 PWL(0 0 {t3} 0 {t3 + edge} {vdd} {release} {vdd} {release + edge} 0)
Xfirst_a a_src 0 0 vbench vbench a_first sky130_fd_sc_hd__buf_2
Xsecond_a a_first 0 0 vbench vbench a_second sky130_fd_sc_hd__buf_8
Xlast1_a a_second 0 0 vbench vbench tap_a sky130_fd_sc_hd__buf_16
Xlast2_a a_second 0 0 vbench vbench tap_a sky130_fd_sc_hd__buf_16
Xlast3_a a_second 0 0 vbench vbench tap_a sky130_fd_sc_hd__buf_16
Xlast4_a a_second 0 0 vbench vbench tap_a sky130_fd_sc_hd__buf_16
Xfirst_b b_src 0 0 vbench vbench b_first sky130_fd_sc_hd__buf_2
Xsecond_b b_first 0 0 vbench vbench b_second sky130_fd_sc_hd__buf_8
Xlast1_b b_second 0 0 vbench vbench tap_b sky130_fd_sc_hd__buf_16
Xlast2_b b_second 0 0 vbench vbench tap_b sky130_fd_sc_hd__buf_16
Xlast3_b b_second 0 0 vbench vbench tap_b sky130_fd_sc_hd__buf_16
Xlast4_b b_second 0 0 vbench vbench tap_b sky130_fd_sc_hd__buf_16
Xfirst_c c_src 0 0 vbench vbench c_first sky130_fd_sc_hd__buf_2
Xsecond_c c_first 0 0 vbench vbench c_second sky130_fd_sc_hd__buf_8
Xlast1_c c_second 0 0 vbench vbench tap_c sky130_fd_sc_hd__buf_16
Xlast2_c c_second 0 0 vbench vbench tap_c sky130_fd_sc_hd__buf_16
Xlast3_c c_second 0 0 vbench vbench tap_c sky130_fd_sc_hd__buf_16
Xlast4_c c_second 0 0 vbench vbench tap_c sky130_fd_sc_hd__buf_16
Xfirst_d d_src 0 0 vbench vbench d_first sky130_fd_sc_hd__buf_2
Xsecond_d d_first 0 0 vbench vbench d_second sky130_fd_sc_hd__buf_8
Xlast1_d d_second 0 0 vbench vbench tap_d sky130_fd_sc_hd__buf_16
Xlast2_d d_second 0 0 vbench vbench tap_d sky130_fd_sc_hd__buf_16
Xlast3_d d_second 0 0 vbench vbench tap_d sky130_fd_sc_hd__buf_16
Xlast4_d d_second 0 0 vbench vbench tap_d sky130_fd_sc_hd__buf_16

* Load A and C as pg_edge does, with about the gate of one off inverter
* (66 um against 68 um), which brings their edges near those of B and D
Xload1_a tap_a 0 0 vbench vbench a_load1 sky130_fd_sc_hd__inv_16
Xload2_a tap_a 0 0 vbench vbench a_load2 sky130_fd_sc_hd__inv_16
Xload3_a tap_a 0 0 vbench vbench a_load3 sky130_fd_sc_hd__inv_8
Xload1_c tap_c 0 0 vbench vbench c_load1 sky130_fd_sc_hd__inv_16
Xload2_c tap_c 0 0 vbench vbench c_load2 sky130_fd_sc_hd__inv_16
Xload3_c tap_c 0 0 vbench vbench c_load3 sky130_fd_sc_hd__inv_8

Xout vdd 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
set num_threads=1
save v(loadp) v(loadn) v(tap_a) v(tap_b) v(xout.gate_a) v(xout.gate_b) v(xout.gate_c) v(xout.gate_d)
+ v(xout.vdd_sw) v(vdd)
tran 1p 4n

* Differential peak to peak over the pulse
let diff = v(loadp) - v(loadn)
meas tran diff_max max diff from=0.8n to=3n
meas tran diff_min min diff from=0.8n to=3n
let diff_pp_mv = (diff_max - diff_min) * 1e3
echo "diff_pp_mv = $&diff_pp_mv"

* Thresholds from the supply
let half = 0.5 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* Tap command rise from the bench buffers
foreach tap tap_a tap_b
  let rise_lo = -1
  let rise_hi = -1
  meas tran rise_lo when v($tap)=$&low rise=1
  meas tran rise_hi when v($tap)=$&high rise=1
  if rise_lo > 0 & rise_hi > 0
    let rise_ps = (rise_hi - rise_lo) * 1e12
    echo "$tap rise = $&rise_ps ps"
  end
end

* Gate crossings at half supply, A and C active low, B and D active high. A
* window that the drivers swallow leaves its measures at -1 and prints nothing.
let a_on = -1
let a_off = -1
let c_on = -1
let c_off = -1
let b_on = -1
let d_on = -1
meas tran a_on when v(xout.gate_a)=$&half fall=1
meas tran a_off when v(xout.gate_a)=$&half rise=1
meas tran c_on when v(xout.gate_c)=$&half fall=1
meas tran c_off when v(xout.gate_c)=$&half rise=1
meas tran b_on when v(xout.gate_b)=$&half rise=1
meas tran d_on when v(xout.gate_d)=$&half rise=1
if a_on > 0 & a_off > 0
  let gate_a_window_ps = (a_off - a_on) * 1e12
  echo "gate_a_window_ps = $&gate_a_window_ps"
end
if c_on > 0 & c_off > 0
  let gate_c_window_ps = (c_off - c_on) * 1e12
  echo "gate_c_window_ps = $&gate_c_window_ps"
end

* Overlap of pull-up and pull-down on each leg
if a_off > 0 & b_on > 0 & c_off > 0 & d_on > 0
  let overlap_p = (a_off - b_on) * 1e12
  let overlap_n = (c_off - d_on) * 1e12
  let leg_overlap_ps = overlap_p
  if overlap_n > overlap_p
    let leg_overlap_ps = overlap_n
  end
  echo "leg_overlap_ps = $&leg_overlap_ps"
end

* Gate edges from 10 to 90 %
let edges = vector(6)
let index = 0
let found = 0
foreach gate gate_a gate_c
  let fall_hi = -1
  let fall_lo = -1
  let rise_lo = -1
  let rise_hi = -1
  meas tran fall_hi when v(xout.$gate)=$&high fall=1
  meas tran fall_lo when v(xout.$gate)=$&low fall=1
  meas tran rise_lo when v(xout.$gate)=$&low rise=1
  meas tran rise_hi when v(xout.$gate)=$&high rise=1
  if fall_hi > 0 & fall_lo > 0 & rise_lo > 0 & rise_hi > 0
    let edges[index] = (fall_lo - fall_hi) * 1e12
    let edges[index + 1] = (rise_hi - rise_lo) * 1e12
    let found = found + 2
  end
  let index = index + 2
end
foreach gate gate_b gate_d
  let rise_lo = -1
  let rise_hi = -1
  meas tran rise_lo when v(xout.$gate)=$&low rise=1
  meas tran rise_hi when v(xout.$gate)=$&high rise=1
  if rise_lo > 0 & rise_hi > 0
    let edges[index] = (rise_hi - rise_lo) * 1e12
    let found = found + 1
  end
  let index = index + 1
end
if found = 6
  let gate_edge_ps = vecmax(edges)
  echo "gate edges A fall rise, C fall rise, B rise, D rise: $&edges ps"
  echo "gate_edge_ps = $&gate_edge_ps"
end

* Droop of the switched supply during the pulse
meas tran sw_start find v(xout.vdd_sw) at=0.9n
meas tran sw_min min v(xout.vdd_sw) from=0.9n to=2n
let vdd_sw_droop_pct = (sw_start - sw_min) / sw_start * 100
echo "vdd_sw_droop_pct = $&vdd_sw_droop_pct"
.endc
.end
