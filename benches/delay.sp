* pg_delay stage delay, trim range and sleep shift
.include pad_load.spice
.include starve_probe.spice

* Supplies, power-down release at 1 ns from the sleeping operating point
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Ven enable_src 0 PWL(0 0 1n 0 1.1n {vdd})
Ren enable_src bias_en 1k

* Fire 12 ns after release (first pulse after a long sleep), then again 20 ns later
Vfire fire_src 0 PWL(0 0 13n 0 13.05n {vdd} 21n {vdd} 21.05n 0 33n 0 33.05n {vdd})
Xfire fire_src 0 0 vbench vbench fire sky130_fd_sc_hd__buf_2
Varm arm_src 0 {vdd}
Xarm arm_src 0 0 vbench vbench arm sky130_fd_sc_hd__buf_2

* One delay line per code, loaded by pg_edge and the output stage
.subckt line vdd bias_en trim_level fire arm t1 t2 t3 probe
Ibias 0 ibias {ibias}
Cpin ibias 0 0.25p
Rtrim0 trim_level trim0 1k
Rtrim1 trim_level trim1 1k
Rtrim2 trim_level trim2 1k
Xbias vdd 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xdelay vdd 0 bias_en fire vbn vcn t1 t2 t3 pg_delay
Xedge vdd 0 t1 t2 t3 arm 0 tap_a tap_b tap_c tap_d pg_edge
Xout vdd 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

* Wire loads as in pg_core
Cwvbn vbn 0 6f
Cwvcn vcn 0 6f
Cwt1 t1 0 2f
Cwt2 t2 0 2f
Cwt3 t3 0 2f

* Starving current probe, its drain held at vdd/2
Xprobe probe vdd 0 vbn vcn starve_probe
.ends line

Xline0 vdd bias_en 0 fire arm t1_0 t2_0 t3_0 probe0 line
Xline7 vdd bias_en trim_high fire arm t1_7 t2_7 t3_7 probe7 line
Vprobe0 probe0 0 {vdd/2}
Vprobe7 probe7 0 {vdd/2}

.control
set num_threads=1
save v(vdd) v(fire) v(t1_0) v(t2_0) v(t3_0) v(t1_7) v(t2_7) v(t3_7) i(vprobe0) i(vprobe7)
+ @m.xline0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id] @m.xline0.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[id]
+ @m.xline7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id] @m.xline7.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[id]
tran 2p 36.5n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let half = vsupply / 2

* Tap crossings of the pulse after sleep (A) and of the one 20 ns later (B)
foreach code 0 7
  meas tran a1 when v(t1_$code)=half rise=1 from=12n
  meas tran a2 when v(t2_$code)=half rise=1 from=12n
  meas tran a3 when v(t3_$code)=half rise=1 from=12n
  meas tran b1 when v(t1_$code)=half rise=1 from=32n
  meas tran b2 when v(t2_$code)=half rise=1 from=32n
  meas tran b3 when v(t3_$code)=half rise=1 from=32n
  let spacing1 = (b2 - b1) * 1e12
  let spacing2 = (b3 - b2) * 1e12
  let stage = (b3 - b1) * 0.5e12
  let stage_after_sleep = (a3 - a1) * 0.5e12
  let shift = 100 * (stage_after_sleep - stage) / stage
  meas tran starve avg i(vprobe$code) from=30n to=32n
  let starve_ua = -starve * 1e6
  echo "stage_ps_code$code = $&stage"
  echo "spacing_t2_t1_ps_code$code = $&spacing1"
  echo "spacing_t3_t2_ps_code$code = $&spacing2"
  echo "stage_after_sleep_ps_code$code = $&stage_after_sleep"
  echo "sleep_shift_pct_code$code = $&shift"
  echo "starve_ua_code$code = $&starve_ua"
  let stage_ps$code = stage
  let starve_a$code = -starve
  let shift$code = shift
end
if abs(shift0) > abs(shift7)
  let worst = shift0
else
  let worst = shift7
end
echo "sleep_shift_pct = $&worst"

* Starved charge and starved share from the two codes, taking delay = unstarved + charge / current
let charge = (stage_ps7 - stage_ps0) * 1e-12 / (1 / starve_a7 - 1 / starve_a0)
let unstarved = stage_ps0 - charge / starve_a0 * 1e12
let share0 = 100 * (1 - unstarved / stage_ps0)
let share7 = 100 * (1 - unstarved / stage_ps7)
let ratio = stage_ps7 / stage_ps0
let charge_fc = charge * 1e15
echo "starved_charge_fc = $&charge_fc"
echo "unstarved_ps = $&unstarved"
echo "starved_share_pct_code0 = $&share0"
echo "starved_share_pct_code7 = $&share7"
echo "code7_over_code0 = $&ratio"

* Charge that mid shares into the stack below the cascode, stage 2 of pulse B: the largest
* excess of cascode over source charge from cascode turn-on to the trip, against the
* charge mid loses through the cascode to the trip
let excess0 = integ(@m.xline0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xline0.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[id])
let through0 = integ(@m.xline0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id])
let excess7 = integ(@m.xline7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xline7.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[id])
let through7 = integ(@m.xline7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id])
let cascode0 = @m.xline0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id]
let cascode7 = @m.xline7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[id]
foreach code 0 7
  let onset = 0.02 * starve_a$code
  meas tran open when cascode$code=onset rise=1 from=32n
  meas tran trip when v(t2_$code)=half rise=1 from=32n
  meas tran excess_open find excess$code at=open
  meas tran excess_max max excess$code from=open to=trip
  meas tran through_open find through$code at=open
  meas tran through_trip find through$code at=trip
  let shared = excess_max - excess_open
  if shared < 0
    let shared = 0
  end
  let lost = through_trip - through_open
  let shared_fc = shared * 1e15
  let lost_fc = lost * 1e15
  let shared_pct = 100 * shared / lost
  echo "shared_fc_code$code = $&shared_fc"
  echo "mid_charge_fc_code$code = $&lost_fc"
  echo "shared_pct_code$code = $&shared_pct"
end
.endc
.end
