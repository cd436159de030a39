* pg_edge and pg_output tap timing

.include ../benches/pad_load.spice

* Tap spacing and bench timing
.param lobe=90p
.param rise=40p
.param fire1=1.5n
.param fire2=6.5n
.param disarm1=3.5n
.param disarm2=8.5n
.param unfire1=4.5n
.param unfire2=9.5n
.param stray=11.5n
.param unstray=13n

* Supplies
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Static power-down release through bench resistance
Ven bias_en_src 0 {vdd}
Ren bias_en_src bias_en 1k

* Timed inputs through kit buffers, one pulse of each polarity, then the delay
* taps fire in reverse order with arm low, which must move no tap
Vt1 t1_src 0 PWL(0 0 {fire1} 0 {fire1+rise} {vdd} {unfire1} {vdd} {unfire1+rise} 0
+ {fire2} 0 {fire2+rise} {vdd} {unfire2} {vdd} {unfire2+rise} 0
+ {stray+2*lobe} 0 {stray+2*lobe+rise} {vdd} {unstray} {vdd} {unstray+rise} 0)
Vt2 t2_src 0 PWL(0 0 {fire1+lobe} 0 {fire1+lobe+rise} {vdd} {unfire1} {vdd} {unfire1+rise} 0
+ {fire2+lobe} 0 {fire2+lobe+rise} {vdd} {unfire2} {vdd} {unfire2+rise} 0
+ {stray+lobe} 0 {stray+lobe+rise} {vdd} {unstray} {vdd} {unstray+rise} 0)
Vt3 t3_src 0 PWL(0 0 {fire1+2*lobe} 0 {fire1+2*lobe+rise} {vdd} {unfire1} {vdd} {unfire1+rise} 0
+ {fire2+2*lobe} 0 {fire2+2*lobe+rise} {vdd} {unfire2} {vdd} {unfire2+rise} 0
+ {stray} 0 {stray+rise} {vdd} {unstray} {vdd} {unstray+rise} 0)
Varm arm_src 0 PWL(0 0 0.5n 0 {0.5n+rise} {vdd} {disarm1} {vdd} {disarm1+rise} 0
+ 5.5n 0 {5.5n+rise} {vdd} {disarm2} {vdd} {disarm2+rise} 0)
Vpol pol_src 0 PWL(0 0 4.8n 0 {4.8n+rise} {vdd})
Xbuf_t1 t1_src 0 0 vbench vbench t1_out sky130_fd_sc_hd__buf_2
Xbuf_t2 t2_src 0 0 vbench vbench t2_out sky130_fd_sc_hd__buf_2
Xbuf_t3 t3_src 0 0 vbench vbench t3_out sky130_fd_sc_hd__buf_2
Xbuf_arm arm_src 0 0 vbench vbench arm sky130_fd_sc_hd__buf_2
Xbuf_pol pol_src 0 0 vbench vbench pol_q sky130_fd_sc_hd__buf_2

* Sense the charge that each delay tap delivers
Vsense_t1 t1_out t1 0
Vsense_t2 t2_out t2 0
Vsense_t3 t3_out t3 0

Xedge vdd 0 t1 t2 t3 arm pol_q tap_a tap_b tap_c tap_d pg_edge
Xout vdd 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

* Wire loads as in pg_core, those of the delay taps ahead of the sense sources
Cwt1 t1_out 0 2f
Cwt2 t2_out 0 2f
Cwt3 t3_out 0 2f
Cwtapa tap_a 0 3f
Cwtapb tap_b 0 3f
Cwtapc tap_c 0 3f
Cwtapd tap_d 0 3f

.csparam lobe={lobe}
.csparam fire1={fire1}
.csparam fire2={fire2}
.csparam disarm1={disarm1}

.control
set num_threads=1
save v(vdd) v(xout.gate_a) v(xout.gate_b) v(xout.gate_c) v(xout.gate_d) v(loadp) v(loadn)
+ i(vsense_t1) i(vsense_t2) i(vsense_t3)
tran 1p 14.5n 0 2p

* Thresholds from the supply
let supply = v(vdd)[0]
let middle = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

let diff = v(loadp) - v(loadn)
let on_a = supply - v(xout.gate_a)
let on_c = supply - v(xout.gate_c)
let on_b = v(xout.gate_b)
let on_d = v(xout.gate_d)

* Collect both polarities, then take the worst
let windows = 0 * vector(4)
let overlaps = 0 * vector(4)
let edges = 0 * vector(16)
let pps = 0 * vector(2)
let releases = 0 * vector(4)
let index = 0
foreach fire $&fire1 $&fire2
  let start = $fire - 0.3e-9
  let stop = $fire + 2e-9
  let reset = $fire + disarm1 - fire1

  * Gate crossings at half supply, A and C active low, B and D active high
  meas tran a_on when v(xout.gate_a)=$&middle fall=1 td=$&start
  meas tran a_off when v(xout.gate_a)=$&middle rise=1 td=$&start
  meas tran c_on when v(xout.gate_c)=$&middle fall=1 td=$&start
  meas tran c_off when v(xout.gate_c)=$&middle rise=1 td=$&start
  meas tran b_on when v(xout.gate_b)=$&middle rise=1 td=$&start
  meas tran d_on when v(xout.gate_d)=$&middle rise=1 td=$&start
  let windows[2 * index] = 1e12 * (a_off - a_on)
  let windows[2 * index + 1] = 1e12 * (c_off - c_on)
  let overlaps[2 * index] = 1e12 * (a_off - b_on)
  let overlaps[2 * index + 1] = 1e12 * (c_off - d_on)

  * Gate edges from 10 to 90 percent, the B and D release after arm falls included
  meas tran a_fall_hi when v(xout.gate_a)=$&high fall=1 td=$&start
  meas tran a_fall_lo when v(xout.gate_a)=$&low fall=1 td=$&start
  meas tran a_rise_lo when v(xout.gate_a)=$&low rise=1 td=$&start
  meas tran a_rise_hi when v(xout.gate_a)=$&high rise=1 td=$&start
  meas tran c_fall_hi when v(xout.gate_c)=$&high fall=1 td=$&start
  meas tran c_fall_lo when v(xout.gate_c)=$&low fall=1 td=$&start
  meas tran c_rise_lo when v(xout.gate_c)=$&low rise=1 td=$&start
  meas tran c_rise_hi when v(xout.gate_c)=$&high rise=1 td=$&start
  meas tran b_rise_lo when v(xout.gate_b)=$&low rise=1 td=$&start
  meas tran b_rise_hi when v(xout.gate_b)=$&high rise=1 td=$&start
  meas tran d_rise_lo when v(xout.gate_d)=$&low rise=1 td=$&start
  meas tran d_rise_hi when v(xout.gate_d)=$&high rise=1 td=$&start
  meas tran b_off when v(xout.gate_b)=$&middle fall=1 td=$&reset
  meas tran d_off when v(xout.gate_d)=$&middle fall=1 td=$&reset
  let releases[2 * index] = 1e12 * (b_off - reset)
  let releases[2 * index + 1] = 1e12 * (d_off - reset)
  meas tran b_fall_hi when v(xout.gate_b)=$&high fall=1 td=$&reset
  meas tran b_fall_lo when v(xout.gate_b)=$&low fall=1 td=$&reset
  meas tran d_fall_hi when v(xout.gate_d)=$&high fall=1 td=$&reset
  meas tran d_fall_lo when v(xout.gate_d)=$&low fall=1 td=$&reset
  let edges[8 * index] = 1e12 * (a_fall_lo - a_fall_hi)
  let edges[8 * index + 1] = 1e12 * (a_rise_hi - a_rise_lo)
  let edges[8 * index + 2] = 1e12 * (c_fall_lo - c_fall_hi)
  let edges[8 * index + 3] = 1e12 * (c_rise_hi - c_rise_lo)
  let edges[8 * index + 4] = 1e12 * (b_rise_hi - b_rise_lo)
  let edges[8 * index + 5] = 1e12 * (d_rise_hi - d_rise_lo)
  let edges[8 * index + 6] = 1e12 * (b_fall_lo - b_fall_hi)
  let edges[8 * index + 7] = 1e12 * (d_fall_lo - d_fall_hi)

  * Differential output over the pulse
  meas tran diff_max max diff from=$&start to=$&stop
  meas tran diff_min min diff from=$&start to=$&stop
  let pps[index] = 1e3 * (diff_max - diff_min)
  let index = index + 1
end
echo "windows A C, A C: $&windows ps"
echo "overlaps P N, P N: $&overlaps ps"
echo "edges A fall rise, C fall rise, B D rise, B D fall: $&edges ps"

* Largest pull of any tap gate toward on while every tap must be off: before
* the first pulse, from 1.2 ns after each fire (A, C) or 1.6 ns after arm
* falls (B, D, which drop four gates after A and C) to the next fire, and
* through the disarmed taps
let strays = 0 * vector(8)
let before = fire1 - 0.2e-9
let a_from1 = fire1 + 1.2e-9
let a_from2 = fire2 + 1.2e-9
let b_from1 = disarm1 + 1.6e-9
let b_from2 = fire2 + disarm1 - fire1 + 1.6e-9
let gap_end = fire2 - 0.2e-9
let last = 14.5e-9
let index = 0
foreach name on_a on_c on_b on_d
  meas tran early max $name from=0 to=$&before
  let strays[index] = early
  let index = index + 1
end
foreach name on_a on_c
  meas tran gap1 max $name from=$&a_from1 to=$&gap_end
  meas tran gap2 max $name from=$&a_from2 to=$&last
  let strays[index] = gap1
  if gap2 > gap1
    let strays[index] = gap2
  end
  let index = index + 1
end
foreach name on_b on_d
  meas tran gap1 max $name from=$&b_from1 to=$&gap_end
  meas tran gap2 max $name from=$&b_from2 to=$&last
  let strays[index] = gap1
  if gap2 > gap1
    let strays[index] = gap2
  end
  let index = index + 1
end

* Charge that each delay tap delivers on its rising edge of the first pulse
let from_t1 = fire1
let from_t2 = fire1 + lobe
let from_t3 = fire1 + 2 * lobe
let to_t1 = from_t1 + 0.6e-9
let to_t2 = from_t2 + 0.6e-9
let to_t3 = from_t3 + 0.6e-9
meas tran q_t1 integ i(vsense_t1) from=$&from_t1 to=$&to_t1
meas tran q_t2 integ i(vsense_t2) from=$&from_t2 to=$&to_t2
meas tran q_t3 integ i(vsense_t3) from=$&from_t3 to=$&to_t3

let spacing = 1e12 * lobe
let window_min = vecmin(windows)
let window_max = vecmax(windows)
let overlap_max = vecmax(overlaps)
let edge_max = vecmax(edges)
let pp_min = vecmin(pps)
let stray_max = 1e3 * vecmax(strays)
let release_max = vecmax(releases)
let cin_t1 = 1e15 * q_t1 / supply
let cin_t2 = 1e15 * q_t2 / supply
let cin_t3 = 1e15 * q_t3 / supply
echo "tap_spacing_ps = $&spacing"
echo "tap_window_min_ps = $&window_min"
echo "tap_window_max_ps = $&window_max"
echo "leg_overlap_ps = $&overlap_max"
echo "gate_edge_ps = $&edge_max"
echo "diff_pp_mv = $&pp_min"
echo "off_gate_stray_mv = $&stray_max"
echo "step_release_ps = $&release_max"
echo "t1_cin_ff = $&cin_t1"
echo "t2_cin_ff = $&cin_t2"
echo "t3_cin_ff = $&cin_t3"
.endc
.end
