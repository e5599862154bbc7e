Murdac one-cell switching

* supplies
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vvddd vddd 0 {vddd}
vvmid mid 0 {vdd/2}

* reference current
iiref vdda iref 8u

* clock through a kit clock buffer
vclk clksrc 0 pulse(0 {vddd} 10n 0.3n 0.3n 79.7n 160n)
rclk clksrc clka 200
xclkbuf clka vssa vssa vddd vddd clk sky130_fd_sc_hd__clkbuf_2

* data toggling every period
* It changes 3 ns after each rising clock edge, from a register of about 1 kOhm.
vdata datasrc 0 pulse(0 {vddd} 13n 0.3n 0.3n 159.7n 320n)
rdata datasrc d 1k

* one cell
xbias vdda vssa iref vbp vbn murdac_bias
xlatch vdda vssa clk d q qb murdac_latch
xdriver vdda vssa q qb sw swb murdac_driver
xunit vdda vssa vbp vbn sw swb outp outn murdac_unit

* switch gate wiring
csw sw 0 10f
cswb swb 0 10f

* output loads, with 1 pF of wire each
routp outp mid 100
routn outn mid 100
coutp outp 0 1p
coutn outn 0 1p

.tran 10p 650n

* settled values before and after both switching edges
* The edges at 410 ns (sw rising) and 570 ns (sw falling) are used, so the
* bias has settled and the latch has been written twice before.
.meas tran a_pre1 find v(xunit.a) at=405n
.meas tran a_post1 find v(xunit.a) at=480n
.meas tran a_pre2 find v(xunit.a) at=565n
.meas tran a_post2 find v(xunit.a) at=640n
.meas tran b_pre1 find v(xunit.b) at=405n
.meas tran b_post1 find v(xunit.b) at=480n
.meas tran b_pre2 find v(xunit.b) at=565n
.meas tran b_post2 find v(xunit.b) at=640n
.meas tran out_pre1 find par('v(outp)-v(outn)') at=405n
.meas tran out_post1 find par('v(outp)-v(outn)') at=480n

* extremes around each edge
.meas tran a_max1 max v(xunit.a) from=405n to=450n
.meas tran a_min1 min v(xunit.a) from=405n to=450n
.meas tran a_max2 max v(xunit.a) from=565n to=610n
.meas tran a_min2 min v(xunit.a) from=565n to=610n
.meas tran b_max1 max v(xunit.b) from=405n to=450n
.meas tran b_min1 min v(xunit.b) from=405n to=450n
.meas tran b_max2 max v(xunit.b) from=565n to=610n
.meas tran b_min2 min v(xunit.b) from=565n to=610n

* peak excursions beyond the settled band
.meas tran a_peak1 param='max(a_max1-max(a_pre1,a_post1), min(a_pre1,a_post1)-a_min1)'
.meas tran a_peak2 param='max(a_max2-max(a_pre2,a_post2), min(a_pre2,a_post2)-a_min2)'
.meas tran b_peak1 param='max(b_max1-max(b_pre1,b_post1), min(b_pre1,b_post1)-b_min1)'
.meas tran b_peak2 param='max(b_max2-max(b_pre2,b_post2), min(b_pre2,b_post2)-b_min2)'
.meas tran a_peak_mv param='1000*max(a_peak1,a_peak2)'
.meas tran b_peak_mv param='1000*max(b_peak1,b_peak2)'

* gate crossing
* From here on, every when and trig measure fails if the cell does not switch,
* and cross1 and cross2 also fail if sw and swb never cross.
.meas tran cross1 find v(sw) when v(sw)=v(swb) td=405n cross=1
.meas tran cross2 find v(sw) when v(sw)=v(swb) td=565n cross=1
.meas tran cross_v param='min(cross1,cross2)'

* output step and settling
* The settling error is read 5 ns after the clock source's falling edge.
.meas tran out_step_mv param='1000*(out_post1-out_pre1)'
.meas tran t_clk1 when v(clk)='vddd/2' td=405n fall=1
.meas tran t_out1 when par('v(outp)-v(outn)')=0 td=405n cross=1
.meas tran delay_ns param='1e9*(t_out1-t_clk1)'
.meas tran out_late1 find par('v(outp)-v(outn)') at=415n
.meas tran settle_pct param='100*abs(out_late1-out_post1)/abs(out_post1-out_pre1)'

* latch output skew
.meas tran t_q1 when v(q)='vdd/2' td=405n cross=1
.meas tran t_qb1 when v(qb)='vdd/2' td=405n cross=1
.meas tran t_q2 when v(q)='vdd/2' td=565n cross=1
.meas tran t_qb2 when v(qb)='vdd/2' td=565n cross=1
.meas tran skew_ps param='1e12*max(abs(t_q1-t_qb1),abs(t_q2-t_qb2))'

* switch gate edges, 10 to 90 %
.meas tran sw_rise trig v(sw) val='0.1*vdd' td=405n rise=1 targ v(sw) val='0.9*vdd' td=405n rise=1
.meas tran sw_fall trig v(sw) val='0.9*vdd' td=565n fall=1 targ v(sw) val='0.1*vdd' td=565n fall=1
.meas tran rise_ns param='1e9*sw_rise'
.meas tran fall_ns param='1e9*sw_fall'

* save the nodes and the thresholds of both source-side switches
.save all @m.xunit.xsap.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xunit.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]

* The overlap needs each edge's threshold as a number, so it is measured in
* a control block, which also runs the transient and the measures above.
.control
run

* switch threshold
* A switch turns on when its gate passes its output by the model's own
* threshold (vth) at the settled bias before each edge, with V_SB near VDDA/2.
* The devices are read by name, so murdac_unit must be a schematic here.
let vt_outp = @m.xunit.xsap.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_outn = @m.xunit.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
let on_outp = v(outp) + vt_outp
let on_outn = v(outn) + vt_outn
meas tran on_outp1 find on_outp at=405n
meas tran on_outn1 find on_outn at=405n
meas tran on_outp2 find on_outp at=565n
meas tran on_outn2 find on_outn at=565n
let threshold1 = (on_outp1 + on_outn1 + abs(on_outp1 - on_outn1))/2
let threshold2 = (on_outp2 + on_outn2 + abs(on_outp2 - on_outn2))/2
meas tran vt_sw_v find vt_outp at=565n
let threshold_v = (threshold1 + threshold2 + abs(threshold1 - threshold2))/2

* overlap of both gates above the threshold
* sw rises at the first edge and swb at the second, and the larger overlap is
* kept. A negative overlap is a gap in which both switches are off.
meas tran on_rise1 when v(sw)=$&threshold1 td=405n rise=1
meas tran on_fall1 when v(swb)=$&threshold1 td=405n fall=1
meas tran on_rise2 when v(swb)=$&threshold2 td=565n rise=1
meas tran on_fall2 when v(sw)=$&threshold2 td=565n fall=1
let overlap1_ns = 1e9*(on_fall1 - on_rise1)
let overlap2_ns = 1e9*(on_fall2 - on_rise2)
let overlap_ns = (overlap1_ns + overlap2_ns + abs(overlap1_ns - overlap2_ns))/2
print threshold_v overlap1_ns overlap2_ns overlap_ns
quit
.endc

.end
