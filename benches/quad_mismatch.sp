Murdac quad switch mismatch

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref 8u
xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias

* one unit with both gates high
* Both switches of each pair conduct, as at the gate crossing, so they share
* their source and body voltages and only mismatch parts their thresholds.
vgate gate 0 {vdd}
* Unit 0 of the array is the cell under test, and the other units' drains are held at mid supply.
xunits vdda 0 vbp vbn pd prest prest prest prest prest prest prest prest
+ prest prest prest prest prest prest prest prest prest prest prest prest
+ prest prest prest prest prest prest prest prest prest prest prest nd
+ nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest
+ nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest
+ nrest nrest nrest nrest nrest nrest nrest murdac_unit_array
xunit vdda 0 vbpc vbnc gate gate pd nd outp outn murdac_unit_switch
vprest prest 0 {vdd/2}
vnrest nrest 0 {vdd/2}
vop outp mid 0
von outn mid 0

.control
op

* threshold differences within each pair
let vt_sap = @m.xunit.xsap.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_san = @m.xunit.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_sbn = @m.xunit.xsbn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_sbp = @m.xunit.xsbp.msky130_fd_pr__nfet_01v8_lvt[vth]
let source_dvth_mv = 1000*(vt_sap - vt_san)
let sink_dvth_mv = 1000*(vt_sbn - vt_sbp)
print source_dvth_mv sink_dvth_mv
.endc

.end
