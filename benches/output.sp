* pg_output alone into the pad load

.include pad_load.spice

* Supplies: the output stage, and the bench's own buffers
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Header enabled through a bench source resistance
Ven bias_en_src 0 {vdd}
Ren bias_en_src bias_en 1k

* Taps switch one nominal lobe (95 ps) apart: A, then B with C, then D, and
* every tap is off again at 3 ns. A and C are active low, B and D active high.
* Each tap comes from a kit NAND2 as in pg_edge, fed by buf_2 with PWL steps:
* the windows are set by two steps, because a 95 ps pulse through a buf_2
* does not reach the far rail. B and D pass a NAND2 too, so that every tap
* sees the same gate delay.
.param lobe = 95p
.param first = 1n
.param edge = 20p
.param release = 3n
.param t1 = {first}
.param t2 = {first + lobe}
.param t3 = {first + 2 * lobe}
Va_on a_on_src 0 PWL(0 0 {t1} 0 {t1 + edge} {vdd})
Va_off a_off_src 0 PWL(0 {vdd} {t2} {vdd} {t2 + edge} 0)
Vb_on b_on_src 0 PWL(0 {vdd} {t2} {vdd} {t2 + edge} 0 {release} 0 {release + edge} {vdd})
Vc_on c_on_src 0 PWL(0 0 {t2} 0 {t2 + edge} {vdd})
Vc_off c_off_src 0 PWL(0 {vdd} {t3} {vdd} {t3 + edge} 0)
Vd_on d_on_src 0 PWL(0 {vdd} {t3} {vdd} {t3 + edge} 0 {release} 0 {release + edge} {vdd})
Xbuf_a_on a_on_src 0 0 vbench vbench a_on sky130_fd_sc_hd__buf_2
Xbuf_a_off a_off_src 0 0 vbench vbench a_off sky130_fd_sc_hd__buf_2
Xbuf_b_on b_on_src 0 0 vbench vbench b_on sky130_fd_sc_hd__buf_2
Xbuf_c_on c_on_src 0 0 vbench vbench c_on sky130_fd_sc_hd__buf_2
Xbuf_c_off c_off_src 0 0 vbench vbench c_off sky130_fd_sc_hd__buf_2
Xbuf_d_on d_on_src 0 0 vbench vbench d_on sky130_fd_sc_hd__buf_2
Xtap_a a_on a_off 0 0 vbench vbench tap_a sky130_fd_sc_hd__nand2_4
Xtap_b b_on vbench 0 0 vbench vbench tap_b sky130_fd_sc_hd__nand2_4
Xtap_c c_on c_off 0 0 vbench vbench tap_c sky130_fd_sc_hd__nand2_4
Xtap_d d_on vbench 0 0 vbench vbench tap_d sky130_fd_sc_hd__nand2_4

Xout vdd 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
set num_threads=1
save v(loadp) v(loadn) v(xout.gate_a) v(xout.gate_b) v(xout.gate_c) v(xout.gate_d) v(xout.vdd_sw) v(vdd)
tran 1p 4n

* Differential peak to peak over the pulse
let diff = v(loadp) - v(loadn)
meas tran diff_max max diff from=0.8n to=3n
meas tran diff_min min diff from=0.8n to=3n
let diff_pp_mv = (diff_max - diff_min) * 1e3
echo "diff_pp_mv = $&diff_pp_mv"

* Tap gate windows at half supply, and edges from 10 to 90 %. A window that
* the drivers swallow leaves its measures at -1 and prints nothing.
let half = 0.5 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let a_on = -1
let a_off = -1
let c_on = -1
let c_off = -1
let a_high = -1
let a_low = -1
let b_low = -1
let b_high = -1
meas tran a_on when v(xout.gate_a)=$&half fall=1
meas tran a_off when v(xout.gate_a)=$&half rise=1
meas tran c_on when v(xout.gate_c)=$&half fall=1
meas tran c_off when v(xout.gate_c)=$&half rise=1
meas tran a_high when v(xout.gate_a)=$&high fall=1
meas tran a_low when v(xout.gate_a)=$&low fall=1
meas tran b_low when v(xout.gate_b)=$&low rise=1
meas tran b_high when v(xout.gate_b)=$&high rise=1
if a_on > 0 & a_off > 0
  let gate_a_window_ps = (a_off - a_on) * 1e12
  echo "gate_a_window_ps = $&gate_a_window_ps"
end
if c_on > 0 & c_off > 0
  let gate_c_window_ps = (c_off - c_on) * 1e12
  echo "gate_c_window_ps = $&gate_c_window_ps"
end
if a_high > 0 & a_low > 0
  let gate_a_fall_ps = (a_low - a_high) * 1e12
  echo "gate_a_fall_ps = $&gate_a_fall_ps"
end
if b_low > 0 & b_high > 0
  let gate_b_rise_ps = (b_high - b_low) * 1e12
  echo "gate_b_rise_ps = $&gate_b_rise_ps"
end

* Droop of the switched supply during the pulse
meas tran sw_start find v(xout.vdd_sw) at=0.9n
meas tran sw_min min v(xout.vdd_sw) from=0.9n to=2n
let vdd_sw_droop_pct = (sw_start - sw_min) / sw_start * 100
echo "vdd_sw_droop_pct = $&vdd_sw_droop_pct"
.endc
.end
