Murdac unit headroom

.include ../cells/murdac_bias.spice
.include ../cells/murdac_unit_array.spice
.include ../cells/murdac_unit_switch.spice

* supplies and reference
* The loads return to the levels that the other 31 units and the DIFF-DAC give at
* full scale (512 uA into 100 Ohm), so the unit sees the record's output extremes.
vvdda vdda 0 {vdd}
vhigh high 0 {vdd/2 + 0.0248}
vlow low 0 {vdd/2 - 0.0248}
iref vdda iref_source 8u

* sense the reference at the pin
viref iref_source iref 0

* dut: the bias and one unit steered to outp
xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias
vsw sw 0 {vdd}
vswn swn 0 0
* Unit 0 of the array is the cell under test, and the other units' drains are held at mid supply.
xunits vdda 0 vbp vbn pd prest prest prest prest prest prest prest prest
+ prest prest prest prest prest prest prest prest prest prest prest prest
+ prest prest prest prest prest prest prest prest prest prest prest nd
+ nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest
+ nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest
+ nrest nrest nrest nrest nrest nrest nrest murdac_unit_array
xunit vdda 0 vbpc vbnc sw swn pd nd outp outn murdac_unit_switch
vprest prest 0 {vdd/2}
vnrest nrest 0 {vdd/2}

* loads, sensed
vip outp lp 0
rlp lp high 100
vin outn ln 0
rln ln low 100

.control
* Tighten the tolerance, because the filtered lines hang on about 20 GOhm and the
* default one can leave them up to about 0.4 mV off their raw lines.
option reltol=1e-6
op
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let unit_p_ua = i(vip)*1e6
let unit_n_ua = -i(vin)*1e6
let p_vsd_v = v(xunits.sp0) - v(xunit.a)
let n_vds_v = v(xunit.b) - v(xunits.sn0)
print vbp_v vbn_v vbpc_v vbnc_v unit_p_ua unit_n_ua p_vsd_v n_vds_v

* saturation margins, V_DS beyond the model's own V_DSAT
let p_margin_v = v(xunits.sp0) - v(pd) - abs(@m.xunits.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let pc_margin_v = v(pd) - v(xunit.a) - abs(@m.xunit.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let n_margin_v = v(nd) - v(xunits.sn0) - @m.xunits.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
let nc_margin_v = v(xunit.b) - v(nd) - @m.xunit.xmnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_v = p_margin_v
foreach side pc_margin_v n_margin_v nc_margin_v
  if $side < margin_v
    let margin_v = $side
  end
end
print p_margin_v pc_margin_v n_margin_v nc_margin_v margin_v

* compare each unit current with the reference
let iref_ua = i(viref)*1e6
let unit_p_err_pct = 100*(unit_p_ua/iref_ua - 1)
let unit_n_err_pct = 100*(unit_n_ua/iref_ua - 1)
print iref_ua unit_p_err_pct unit_n_err_pct

* filter offsets, resistances and leakage
* Each line's leakage is the current through its pseudo-resistor, the offset over
* the eight devices' channel resistances in series.
let vbp_offset_uv = (v(vbp) - v(xbias.vbp_raw))*1e6
let vbn_offset_uv = (v(vbn) - v(xbias.vbn_raw))*1e6
let vbpc_offset_uv = (v(vbpc) - v(xbias.vbpc_raw))*1e6
let vbnc_offset_uv = (v(vbnc) - v(xbias.vbnc_raw))*1e6
let filter_p_gohm = 0
let filter_n_gohm = 0
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp1.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp2.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp3.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp4.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp5.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp6.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp7.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_p_gohm = filter_p_gohm + 1e-9/@m.xbias.xfp8.msky130_fd_pr__nfet_01v8_lvt[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn1.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn2.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn3.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn4.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn5.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn6.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn7.msky130_fd_pr__pfet_01v8[gds]
let filter_n_gohm = filter_n_gohm + 1e-9/@m.xbias.xfn8.msky130_fd_pr__pfet_01v8[gds]
let vbp_leak_fa = vbp_offset_uv/filter_p_gohm
let vbn_leak_fa = vbn_offset_uv/filter_n_gohm
print vbp_offset_uv vbn_offset_uv vbpc_offset_uv vbnc_offset_uv
print filter_p_gohm filter_n_gohm vbp_leak_fa vbn_leak_fa
.endc

.end
