Murdac PMOS gate headroom

.include ../cells/murdac_bias.spice
.include ../cells/murdac_unit.spice

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref_source 8u

* sense the reference at the pin
viref iref_source iref 0

* dut: the bias and one unit steered to outp
xbias vdda 0 iref vbp vbn murdac_bias
vsw sw 0 {vdd}
vswn swn 0 0
xunit vdda 0 vbp vbn sw swn outp outn murdac_unit

* loads, sensed
vip outp lp 0
rlp lp mid 100
vin outn ln 0
rln ln mid 100

.control
op
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let unit_p_ua = i(vip)*1e6
let unit_n_ua = -i(vin)*1e6
let p_vsd_v = v(xunit.sp) - v(xunit.a)
let n_vds_v = v(xunit.b) - v(xunit.sn)
print vbp_v vbn_v unit_p_ua unit_n_ua p_vsd_v n_vds_v

* compare each unit current with the reference
let iref_ua = i(viref)*1e6
let unit_p_err_pct = 100*(unit_p_ua/iref_ua - 1)
let unit_n_err_pct = 100*(unit_n_ua/iref_ua - 1)
print iref_ua unit_p_err_pct unit_n_err_pct
.endc

.end
