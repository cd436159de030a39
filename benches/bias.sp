* pg_bias wake settling

* Supply and power-down release at 5 ns through a bench source resistance
Vsupply vdd 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Ven enable_src 0 PWL(0 0 5n 0 5.1n {vdd})
Ren enable_src bias_en 1k

* One copy of the bench per code: bench bias with pin capacitance, trim, loads
.subckt wake vdd bias_en trim_level ibias vbn vcn probe
Ibias 0 ibias {ibias}
Cpin ibias 0 0.25p
Rtrim0 trim_level trim0 1k
Rtrim1 trim_level trim1 1k
Rtrim2 trim_level trim2 1k
Xbias vdd 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias

* Load vbn and vcn with the four idle stages of the delay line
Xstage1 vdd 0 0 vbn vcn out1 pg_delay_stage
Xstage2 vdd 0 0 vbn vcn out2 pg_delay_stage
Xstage3 vdd 0 0 vbn vcn out3 pg_delay_stage
Xstage4 vdd 0 0 vbn vcn out4 pg_delay_stage
Cwvbn vbn 0 6f
Cwvcn vcn 0 6f

* Starving current probe: Mcascode and Msource of pg_delay_stage, drain held at vdd/2
XMprobe_c probe vcn probe_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMprobe_s probe_s vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends wake

Xcode0 vdd bias_en 0 ibias0 vbn0 vcn0 probe0 wake
Xcode7 vdd bias_en trim_high ibias7 vbn7 vcn7 probe7 wake
Vprobe0 probe0 0 {vdd/2}
Vprobe7 probe7 0 {vdd/2}

.control
set num_threads=1
tran 10p 40n
foreach code 0 7
  meas tran vcn_final avg v(vcn$code) from=35n to=40n
  meas tran starve_final avg i(vprobe$code) from=35n to=40n
  let vcn_band = 0.98 * vcn_final
  let starve_band = 0.98 * starve_final
  meas tran vcn_enter when v(vcn$code)=vcn_band rise=last
  meas tran starve_enter when i(vprobe$code)=starve_band fall=last
  let vcn_ns = (vcn_enter - 5.05n) * 1e9
  let starve_ns = (starve_enter - 5.05n) * 1e9
  let starve_ua = -starve_final * 1e6
  let vcn_mv = vcn_final * 1e3
  echo "vcn_settle_ns_code$code = $&vcn_ns"
  echo "starve_settle_ns_code$code = $&starve_ns"
  echo "starve_ua_code$code = $&starve_ua"
  echo "vcn_mv_code$code = $&vcn_mv"
end
.endc
.end
