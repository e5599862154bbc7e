Murdac DIFF-DAC array at DC

.include ../cells/murdac_bias.spice

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref 8u
xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias

* dut, every output held at mid supply and sensed
xdut vdda 0 vbp vbn outp
+ pa6 pa5 pa4 pa3 pa2 pa1 pa0 na6 na5 na4 na3 na2 na1 na0
+ pb6 pb5 pb4 pb3 pb2 pb1 pb0 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ murdac_diff_array
vsoutp outp mid 0
vspa6 pa6 mid 0
vspa5 pa5 mid 0
vspa4 pa4 mid 0
vspa3 pa3 mid 0
vspa2 pa2 mid 0
vspa1 pa1 mid 0
vspa0 pa0 mid 0
vspb6 pb6 mid 0
vspb5 pb5 mid 0
vspb4 pb4 mid 0
vspb3 pb3 mid 0
vspb2 pb2 mid 0
vspb1 pb1 mid 0
vspb0 pb0 mid 0
vsna6 mid na6 0
vsna5 mid na5 0
vsna4 mid na4 0
vsna3 mid na3 0
vsna2 mid na2 0
vsna1 mid na1 0
vsna0 mid na0 0
vsnb6 mid nb6 0
vsnb5 mid nb5 0
vsnb4 mid nb4 0
vsnb3 mid nb3 0
vsnb2 mid nb2 0
vsnb1 mid nb1 0
vsnb0 mid nb0 0

.control
op

* Both elements' dummies end on outp, so a group's current is read from the
* drop on its resistor. Every resistor is the same linear model, so the ratio
* of the drops is the ratio of the currents.
let msb_ratio = (v(vdda) - v(xdut.spa6))/(v(vdda) - v(xdut.spal))
print msb_ratio
let msb_ratio = (v(vdda) - v(xdut.spb6))/(v(vdda) - v(xdut.spbl))
print msb_ratio
let msb_ratio = v(xdut.sna6)/v(xdut.snal)
print msb_ratio
let msb_ratio = v(xdut.snb6)/v(xdut.snbl)
print msb_ratio

* sensed currents, and the dummy's share that the drops imply
let pa_msb_ua = i(vspa6)*1e6
let pb_msb_ua = i(vspb6)*1e6
let na_msb_ua = i(vsna6)*1e6
let nb_msb_ua = i(vsnb6)*1e6
let pa_bits_ua = (i(vspa5) + i(vspa4) + i(vspa3) + i(vspa2) + i(vspa1) + i(vspa0))*1e6
let pb_bits_ua = (i(vspb5) + i(vspb4) + i(vspb3) + i(vspb2) + i(vspb1) + i(vspb0))*1e6
let na_bits_ua = (i(vsna5) + i(vsna4) + i(vsna3) + i(vsna2) + i(vsna1) + i(vsna0))*1e6
let nb_bits_ua = (i(vsnb5) + i(vsnb4) + i(vsnb3) + i(vsnb2) + i(vsnb1) + i(vsnb0))*1e6
let outp_ua = i(vsoutp)*1e6
print pa_msb_ua pa_bits_ua pb_msb_ua pb_bits_ua na_msb_ua na_bits_ua nb_msb_ua nb_bits_ua outp_ua
.endc

.end
