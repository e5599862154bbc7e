Murdac quad switch mismatch

* cell ports
* Only these two lines follow the cells' port lists.
.subckt bias_cell vdda vssa iref vbp vbn vbpc vbnc
xcell vdda vssa iref vbp vbn murdac_bias
.ends bias_cell

.subckt unit_cell vdda vssa vbp vbn vbpc vbnc sw swb outp outn
xcell vdda vssa vbp vbn sw swb outp outn murdac_unit
.ends unit_cell

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref 8u
xbias vdda 0 iref vbp vbn vbpc vbnc bias_cell

* one unit with both gates high
* Both switches of each pair conduct, as at the gate crossing, so they share
* their source and body voltages and only mismatch parts their thresholds.
vgate gate 0 {vdd}
xunit vdda 0 vbp vbn vbpc vbnc gate gate outp outn unit_cell
vop outp mid 0
von outn mid 0

.control
op

* threshold differences within each pair
let vt_sap = @m.xunit.xcell.xsap.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_san = @m.xunit.xcell.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_sbn = @m.xunit.xcell.xsbn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_sbp = @m.xunit.xcell.xsbp.msky130_fd_pr__nfet_01v8_lvt[vth]
let source_dvth_mv = 1000*(vt_sap - vt_san)
let sink_dvth_mv = 1000*(vt_sbn - vt_sbp)
print source_dvth_mv sink_dvth_mv
.endc

.end
