* pg_bias wake and starving headroom
.include starve_probe.spice

* Supplies, power-down release at 5 ns and fire at 25 ns, each through a bench source resistance
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Ven enable_src 0 PWL(0 0 5n 0 5.1n {vdd})
Ren enable_src bias_en 1k
Vfire fire_src 0 PWL(0 0 25n 0 25.05n {vdd})
Xfire fire_src 0 0 vbench vbench fire sky130_fd_sc_hd__buf_2

* One copy of the bench per code: bench bias with pin capacitance, trim, delay line
.subckt wake vdd bias_en trim_level fire ibias vbn vcn probe t1 t2 t3
Ibias 0 ibias {ibias}
Cpin ibias 0 0.25p
Rtrim0 trim_level trim0 1k
Rtrim1 trim_level trim1 1k
Rtrim2 trim_level trim2 1k
Xbias vdd 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xdelay vdd 0 bias_en fire vbn vcn t1 t2 t3 pg_delay
Cwvbn vbn 0 6f
Cwvcn vcn 0 6f

* Starving current probe, its drain held at vdd/2
Xprobe probe vdd 0 vbn vcn starve_probe
.ends wake

Xcode0 vdd bias_en 0 fire ibias0 vbn0 vcn0 probe0 t1_0 t2_0 t3_0 wake
Xcode7 vdd bias_en trim_high fire ibias7 vbn7 vcn7 probe7 t1_7 t2_7 t3_7 wake
Vprobe0 probe0 0 {vdd/2}
Vprobe7 probe7 0 {vdd/2}

.control
set num_threads=1
save v(vdd) v(bias_en) v(vcn0) v(vcn7) i(vprobe0) i(vprobe7) v(t1_0) v(t2_0) v(t1_7) v(t2_7)
+ v(xcode0.xdelay.xstage2.mid) v(xcode7.xdelay.xstage2.mid)
+ @m.xcode0.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vds] @m.xcode0.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcode0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcode0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcode0.xdelay.xstage2.xmswitch.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcode7.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vds] @m.xcode7.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcode7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcode7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcode7.xdelay.xstage2.xmswitch.msky130_fd_pr__nfet_01v8[vds]
tran 5p 27n
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
meas tran release when v(bias_en)=half rise=1
foreach code 0 7

  * Settling of vcn and of the starving current after power-down release
  meas tran vcn_final avg v(vcn$code) from=20n to=24n
  meas tran starve_final avg i(vprobe$code) from=20n to=24n
  let vcn_band = 0.98 * vcn_final
  let starve_band = 0.98 * starve_final
  meas tran vcn_enter when v(vcn$code)=vcn_band cross=last from=5n to=24n
  meas tran starve_enter when i(vprobe$code)=starve_band cross=last from=5n to=24n
  let vcn_ns = (vcn_enter - release) * 1e9
  let starve_ns = (starve_enter - release) * 1e9
  let starve_ua = -starve_final * 1e6
  let vcn_mv = vcn_final * 1e3
  echo "vcn_settle_ns_code$code = $&vcn_ns"
  echo "starve_settle_ns_code$code = $&starve_ns"
  echo "starve_ua_code$code = $&starve_ua"
  echo "vcn_mv_code$code = $&vcn_mv"

end

* Headroom of stage 2 while mid falls from 0.1 V below vdd to the restoring trip point.
* The trip point is taken as mid at t2 = vdd/2 in the slow code-7 ramp, where out follows mid
* closely; at code 0 out lags the fast ramp, so mid is past the trip point when t2 crosses.
let top = vsupply - 0.1
meas tran ramp_start0 when v(xcode0.xdelay.xstage2.mid)=top fall=1 from=25n
meas tran ramp_start7 when v(xcode7.xdelay.xstage2.mid)=top fall=1 from=25n
meas tran ramp_stop7 when v(t2_7)=half rise=1 from=25n
meas tran trip_point find v(xcode7.xdelay.xstage2.mid) at=ramp_stop7
meas tran ramp_stop0 when v(xcode0.xdelay.xstage2.mid)=trip_point fall=1 from=25n
let trip_mv = trip_point * 1e3
echo "trip_point_mv = $&trip_mv"
let source_margin0 = @m.xcode0.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vds] - @m.xcode0.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin0 = @m.xcode0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcode0.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let switch_drop0 = @m.xcode0.xdelay.xstage2.xmswitch.msky130_fd_pr__nfet_01v8[vds]
let source_margin7 = @m.xcode7.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vds] - @m.xcode7.xdelay.xstage2.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin7 = @m.xcode7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcode7.xdelay.xstage2.xmcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let switch_drop7 = @m.xcode7.xdelay.xstage2.xmswitch.msky130_fd_pr__nfet_01v8[vds]
foreach code 0 7
  meas tran source_min min source_margin$code from=ramp_start$code to=ramp_stop$code
  meas tran cascode_min min cascode_margin$code from=ramp_start$code to=ramp_stop$code
  meas tran switch_max find switch_drop$code at=ramp_stop$code
  let source_mv = source_min * 1e3
  let cascode_mv = cascode_min * 1e3
  let switch_mv = switch_max * 1e3
  echo "source_headroom_mv_code$code = $&source_mv"
  echo "cascode_headroom_mv_code$code = $&cascode_mv"
  echo "switch_drop_mv_code$code = $&switch_mv"
end
.endc
.end
