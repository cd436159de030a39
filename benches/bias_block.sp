* pg_bias alone, wake from the asleep state

.include starve_probe.spice

* Supplies and the power-down release at 5 ns through a kit buffer
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Ven enable_src 0 PWL(0 0 5n 0 5.05n {vdd})
Xenable enable_src 0 0 vbench vbench bias_en sky130_fd_sc_hd__buf_2

* Gate load of an idle delay stage: the cascode with its drain and source
* precharged to vdd and the source device with its drain at vss. Keep the
* sizes equal to those of pg_delay_stage.
.subckt stage_idle vdd vss vbn vcn
XMidle_cascode vdd vcn vdd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMidle_source vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=96 ad=6.96 as=7.105 pd=75.84 ps=77.42
.ends stage_idle

* One pg_bias per code with its bench current, pin capacitance, trims and
* the four idle delay stages as load. The probe sees vbn and vcn through
* unity buffers, because a conducting stack kicks vbn through its source
* device's gate as vcn rises, and the stages only conduct from fire on.
.subckt wake vdd bias_en trim_level probe vbn vcn
Ibias 0 ibias {ibias}
Cpin ibias 0 0.25p
Rtrim0 trim_level trim0 1k
Rtrim1 trim_level trim1 1k
Rtrim2 trim_level trim2 1k
Xbias vdd 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xidle0 vdd 0 vbn vcn stage_idle
Xidle1 vdd 0 vbn vcn stage_idle
Xidle2 vdd 0 vbn vcn stage_idle
Xidle3 vdd 0 vbn vcn stage_idle
Evbn vbn_copy 0 vbn 0 1
Evcn vcn_copy 0 vcn 0 1
Xprobe probe vdd 0 vbn_copy vcn_copy starve_probe
.ends wake

* Each code also runs awake from the start, which gives its final values
Xcode0 vdd bias_en 0 probe0 vbn0 vcn0 wake
Xcode7 vdd bias_en trim_high probe7 vbn7 vcn7 wake
Xawake0 vdd vbench 0 awake_probe0 awake_vbn0 awake_vcn0 wake
Xawake7 vdd vbench trim_high awake_probe7 awake_vbn7 awake_vcn7 wake
Vprobe0 probe0 0 {vdd/2}
Vprobe7 probe7 0 {vdd/2}
Vawake_probe0 awake_probe0 0 {vdd/2}
Vawake_probe7 awake_probe7 0 {vdd/2}

.control
set num_threads=1
save v(bias_en) v(vdd) v(vcn0) v(vcn7) v(awake_vcn0) v(awake_vcn7) i(vprobe0) i(vprobe7) i(vawake_probe0) i(vawake_probe7)
tran 5p 45n
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
meas tran release when v(bias_en)=half rise=1
let settle_worst = 0

* Settling into a 2% band around the awake current. A run that ends outside
* the band prints no figure, so the row fails.
foreach code 0 7
  meas tran starve_final avg i(vawake_probe$code) from=40n to=45n
  meas tran vcn_final avg v(awake_vcn$code) from=40n to=45n
  let error = abs(i(vprobe$code) / starve_final - 1)
  meas tran error_end max error from=40n to=45n
  meas tran enter when error=0.02 cross=last from=5n to=45n
  let settle_ns = (enter - release) * 1e9
  let starve_ua = abs(starve_final) * 1e6
  let vcn_mv = vcn_final * 1e3
  echo "starve_ua_code$code = $&starve_ua"
  echo "vcn_mv_code$code = $&vcn_mv"
  if error_end < 0.02
    echo "settle_ns_code$code = $&settle_ns"
  else
    echo "code $code is still outside the 2% band at the end of the run"
    let settle_worst = 1e3
  end
  if settle_ns > settle_worst
    let settle_worst = settle_ns
  end
end
if settle_worst < 1e3
  echo "settle_ns = $&settle_worst"
end
.endc
.end
