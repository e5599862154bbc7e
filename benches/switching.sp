Murdac quad switching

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
xbias vdda vssa iref vssa vbp vbn vbpc vbnc murdac_bias
xlatch vdda vssa clk d q qb murdac_latch
xdriver vdda vssa q qb sw swb murdac_driver
xunit_units vdda vssa vbp vbn pd prest prest prest prest prest prest prest
+ prest prest prest prest prest prest prest prest prest prest prest prest
+ prest prest prest prest prest prest prest prest prest prest prest prest nd
+ nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest
+ nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest nrest
+ nrest nrest nrest nrest nrest nrest nrest murdac_unit_array
xunit vdda vssa vbpc vbnc sw swb pd nd outp outn murdac_unit_switch
vprest prest vssa {vdd/2}
vnrest nrest vssa {vdd/2}

* switch gate wiring
csw sw 0 10f
cswb swb 0 10f

* output loads, with 1 pF of wire each
routp outp mid 100
routn outn mid 100
coutp outp 0 1p
coutn outn 0 1p

* held-code quads at full scale
* Two copies run side by side, one at +512 uA and one at -512 uA. In each, a
* main unit, the DIFF-DAC MSB (a6) and an LSB (a0) of the extracted array
* switch in turn through their own latch and driver, one pair of edges each,
* while an ideal source holds the rest of the code. The DIFF-DAC is wired
* crossed, as in the core.
vhold hold_high 0 {vdd}

* data for each quad
vdata_main dmainsrc 0 pwl(0 0 333n 0 333.3n {vddd} 493n {vddd} 493.3n 0)
rdata_main dmainsrc d_main 1k
vdata_msb dmsbsrc 0 pwl(0 0 653n 0 653.3n {vddd} 813n {vddd} 813.3n 0)
rdata_msb dmsbsrc d_msb 1k
vdata_lsb dlsbsrc 0 pwl(0 0 973n 0 973.3n {vddd} 1133n {vddd} 1133.3n 0)
rdata_lsb dlsbsrc d_lsb 1k

* held output current in each quad's window
* The nominal share of i(outp) - i(outn) is 16 uA for a unit or an MSB and
* 0.25 uA for an LSB, and the held bits (a5 to a1 and b0 low, b6 to b1 high)
* sum to -15.75 uA. The held source puts the quad's full-scale state at
* exactly +-512 uA with these shares; the DIFF-DAC bits subtract when high.
.param fs = 512u unit_share = 16u lsb_share = 0.25u bits_share = -15.75u
.param static_main = {unit_share + lsb_share + bits_share}
.param static_msb = {-unit_share + lsb_share + bits_share}
.param static_lsb = {bits_share}
.param held_main_pos = {fs - unit_share - static_main}
.param held_main_neg = {-fs + unit_share - static_main}
.param held_msb_pos = {fs - unit_share - static_msb}
.param held_msb_neg = {-fs + unit_share - static_msb}
.param held_lsb_pos = {fs - lsb_share - static_lsb}
.param held_lsb_neg = {-fs + lsb_share - static_lsb}

* +full-scale copy: bias, clock buffer and loads
iref_pos vdda iref_pos 8u
xbias_pos vdda vssa iref_pos vssa vbp_pos vbn_pos vbpc_pos vbnc_pos murdac_bias
rclk_pos clksrc clka_pos 200
xclkbuf_pos clka_pos vssa vssa vddd vddd clk_pos sky130_fd_sc_hd__clkbuf_2
routp_pos outp_pos mid 100
routn_pos outn_pos mid 100
coutp_pos outp_pos 0 1p
coutn_pos outn_pos 0 1p
iheld_pos outn_pos outp_pos pwl(0 {held_main_pos/2} 650n {held_main_pos/2} 660n {held_msb_pos/2}
+ 970n {held_msb_pos/2} 980n {held_lsb_pos/2})
xlatch_main_pos vdda vssa clk_pos d_main q_main_pos qb_main_pos murdac_latch
xdriver_main_pos vdda vssa q_main_pos qb_main_pos sw_main_pos swb_main_pos murdac_driver
csw_main_pos sw_main_pos 0 10f
cswb_main_pos swb_main_pos 0 10f
xlatch_msb_pos vdda vssa clk_pos d_msb q_msb_pos qb_msb_pos murdac_latch
xdriver_msb_pos vdda vssa q_msb_pos qb_msb_pos sw_msb_pos swb_msb_pos murdac_driver
csw_msb_pos sw_msb_pos 0 10f
cswb_msb_pos swb_msb_pos 0 10f
xlatch_lsb_pos vdda vssa clk_pos d_lsb q_lsb_pos qb_lsb_pos murdac_latch
xdriver_lsb_pos vdda vssa q_lsb_pos qb_lsb_pos sw_lsb_pos swb_lsb_pos murdac_driver
csw_lsb_pos sw_lsb_pos 0 10f
cswb_lsb_pos swb_lsb_pos 0 10f
xmain_pos_units vdda vssa vbp_pos vbn_pos pd_pos prest_pos prest_pos prest_pos
+ prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos
+ prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos
+ prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos
+ prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos prest_pos nd_pos
+ nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos
+ nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos
+ nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos
+ nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos nrest_pos
+ nrest_pos nrest_pos nrest_pos murdac_unit_array
xmain_pos vdda vssa vbpc_pos vbnc_pos sw_main_pos swb_main_pos pd_pos nd_pos outp_pos outn_pos murdac_unit_switch
vprest_pos prest_pos vssa {vdd/2}
vnrest_pos nrest_pos vssa {vdd/2}
xarray_pos vdda vssa vbp_pos vbn_pos outp_pos
+ pa6_pos pa5_pos pa4_pos pa3_pos pa2_pos pa1_pos pa0_pos
+ na6_pos na5_pos na4_pos na3_pos na2_pos na1_pos na0_pos
+ pb6_pos pb5_pos pb4_pos pb3_pos pb2_pos pb1_pos pb0_pos
+ nb6_pos nb5_pos nb4_pos nb3_pos nb2_pos nb1_pos nb0_pos
+ murdac_diff_array
xmsb_pos vdda vssa vbpc_pos vbnc_pos sw_msb_pos swb_msb_pos pa6_pos na6_pos outn_pos outp_pos murdac_unit_switch
xlsb_pos vdda vssa vbpc_pos vbnc_pos sw_lsb_pos swb_lsb_pos pa0_pos na0_pos outn_pos outp_pos murdac_unit_switch
xa5_pos vdda vssa vbpc_pos vbnc_pos 0 hold_high pa5_pos na5_pos outn_pos outp_pos murdac_unit_switch
xa4_pos vdda vssa vbpc_pos vbnc_pos 0 hold_high pa4_pos na4_pos outn_pos outp_pos murdac_unit_switch
xa3_pos vdda vssa vbpc_pos vbnc_pos 0 hold_high pa3_pos na3_pos outn_pos outp_pos murdac_unit_switch
xa2_pos vdda vssa vbpc_pos vbnc_pos 0 hold_high pa2_pos na2_pos outn_pos outp_pos murdac_unit_switch
xa1_pos vdda vssa vbpc_pos vbnc_pos 0 hold_high pa1_pos na1_pos outn_pos outp_pos murdac_unit_switch
xb6_pos vdda vssa vbpc_pos vbnc_pos hold_high 0 pb6_pos nb6_pos outn_pos outp_pos murdac_unit_switch
xb5_pos vdda vssa vbpc_pos vbnc_pos hold_high 0 pb5_pos nb5_pos outn_pos outp_pos murdac_unit_switch
xb4_pos vdda vssa vbpc_pos vbnc_pos hold_high 0 pb4_pos nb4_pos outn_pos outp_pos murdac_unit_switch
xb3_pos vdda vssa vbpc_pos vbnc_pos hold_high 0 pb3_pos nb3_pos outn_pos outp_pos murdac_unit_switch
xb2_pos vdda vssa vbpc_pos vbnc_pos hold_high 0 pb2_pos nb2_pos outn_pos outp_pos murdac_unit_switch
xb1_pos vdda vssa vbpc_pos vbnc_pos hold_high 0 pb1_pos nb1_pos outn_pos outp_pos murdac_unit_switch
xb0_pos vdda vssa vbpc_pos vbnc_pos 0 hold_high pb0_pos nb0_pos outn_pos outp_pos murdac_unit_switch

* -full-scale copy: bias, clock buffer and loads
iref_neg vdda iref_neg 8u
xbias_neg vdda vssa iref_neg vssa vbp_neg vbn_neg vbpc_neg vbnc_neg murdac_bias
rclk_neg clksrc clka_neg 200
xclkbuf_neg clka_neg vssa vssa vddd vddd clk_neg sky130_fd_sc_hd__clkbuf_2
routp_neg outp_neg mid 100
routn_neg outn_neg mid 100
coutp_neg outp_neg 0 1p
coutn_neg outn_neg 0 1p
iheld_neg outn_neg outp_neg pwl(0 {held_main_neg/2} 650n {held_main_neg/2} 660n {held_msb_neg/2}
+ 970n {held_msb_neg/2} 980n {held_lsb_neg/2})
xlatch_main_neg vdda vssa clk_neg d_main q_main_neg qb_main_neg murdac_latch
xdriver_main_neg vdda vssa q_main_neg qb_main_neg sw_main_neg swb_main_neg murdac_driver
csw_main_neg sw_main_neg 0 10f
cswb_main_neg swb_main_neg 0 10f
xlatch_msb_neg vdda vssa clk_neg d_msb q_msb_neg qb_msb_neg murdac_latch
xdriver_msb_neg vdda vssa q_msb_neg qb_msb_neg sw_msb_neg swb_msb_neg murdac_driver
csw_msb_neg sw_msb_neg 0 10f
cswb_msb_neg swb_msb_neg 0 10f
xlatch_lsb_neg vdda vssa clk_neg d_lsb q_lsb_neg qb_lsb_neg murdac_latch
xdriver_lsb_neg vdda vssa q_lsb_neg qb_lsb_neg sw_lsb_neg swb_lsb_neg murdac_driver
csw_lsb_neg sw_lsb_neg 0 10f
cswb_lsb_neg swb_lsb_neg 0 10f
xmain_neg_units vdda vssa vbp_neg vbn_neg pd_neg prest_neg prest_neg prest_neg
+ prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg
+ prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg
+ prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg
+ prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg prest_neg nd_neg
+ nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg
+ nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg
+ nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg
+ nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg nrest_neg
+ nrest_neg nrest_neg nrest_neg murdac_unit_array
xmain_neg vdda vssa vbpc_neg vbnc_neg sw_main_neg swb_main_neg pd_neg nd_neg outp_neg outn_neg murdac_unit_switch
vprest_neg prest_neg vssa {vdd/2}
vnrest_neg nrest_neg vssa {vdd/2}
xarray_neg vdda vssa vbp_neg vbn_neg outp_neg
+ pa6_neg pa5_neg pa4_neg pa3_neg pa2_neg pa1_neg pa0_neg
+ na6_neg na5_neg na4_neg na3_neg na2_neg na1_neg na0_neg
+ pb6_neg pb5_neg pb4_neg pb3_neg pb2_neg pb1_neg pb0_neg
+ nb6_neg nb5_neg nb4_neg nb3_neg nb2_neg nb1_neg nb0_neg
+ murdac_diff_array
xmsb_neg vdda vssa vbpc_neg vbnc_neg sw_msb_neg swb_msb_neg pa6_neg na6_neg outn_neg outp_neg murdac_unit_switch
xlsb_neg vdda vssa vbpc_neg vbnc_neg sw_lsb_neg swb_lsb_neg pa0_neg na0_neg outn_neg outp_neg murdac_unit_switch
xa5_neg vdda vssa vbpc_neg vbnc_neg 0 hold_high pa5_neg na5_neg outn_neg outp_neg murdac_unit_switch
xa4_neg vdda vssa vbpc_neg vbnc_neg 0 hold_high pa4_neg na4_neg outn_neg outp_neg murdac_unit_switch
xa3_neg vdda vssa vbpc_neg vbnc_neg 0 hold_high pa3_neg na3_neg outn_neg outp_neg murdac_unit_switch
xa2_neg vdda vssa vbpc_neg vbnc_neg 0 hold_high pa2_neg na2_neg outn_neg outp_neg murdac_unit_switch
xa1_neg vdda vssa vbpc_neg vbnc_neg 0 hold_high pa1_neg na1_neg outn_neg outp_neg murdac_unit_switch
xb6_neg vdda vssa vbpc_neg vbnc_neg hold_high 0 pb6_neg nb6_neg outn_neg outp_neg murdac_unit_switch
xb5_neg vdda vssa vbpc_neg vbnc_neg hold_high 0 pb5_neg nb5_neg outn_neg outp_neg murdac_unit_switch
xb4_neg vdda vssa vbpc_neg vbnc_neg hold_high 0 pb4_neg nb4_neg outn_neg outp_neg murdac_unit_switch
xb3_neg vdda vssa vbpc_neg vbnc_neg hold_high 0 pb3_neg nb3_neg outn_neg outp_neg murdac_unit_switch
xb2_neg vdda vssa vbpc_neg vbnc_neg hold_high 0 pb2_neg nb2_neg outn_neg outp_neg murdac_unit_switch
xb1_neg vdda vssa vbpc_neg vbnc_neg hold_high 0 pb1_neg nb1_neg outn_neg outp_neg murdac_unit_switch
xb0_neg vdda vssa vbpc_neg vbnc_neg 0 hold_high pb0_neg nb0_neg outn_neg outp_neg murdac_unit_switch

* Cap the step at 2 ns and tighten the truncation and relative tolerances
* instead of capping at 10 ps. With two extracted arrays a 10 ps cap runs for
* tens of minutes. A 1 ns cap kept the one-cell figures within 1 % of the
* 10 ps run (skew_ps within 0.2 ps), and a 2 ns cap keeps them and the quads'
* loss, margin and excursion within 2 % of the 1 ns run. KLU is faster on
* this many devices.
.tran 10p 1290n 0 2n
.options trtol=1 reltol=1e-4 klu

* save the measured nodes and the thresholds of the source-side switches
.save v(vdda) v(vddd) v(clk) v(q) v(qb) v(sw) v(swb) v(outp) v(outn) v(xunit.a) v(xunit.b)
.save @m.xunit.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xunit.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
.save v(outp_pos) v(outn_pos)
.save v(sw_main_pos) v(swb_main_pos) v(xmain_pos.a)
.save @m.xmain_pos.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmain_pos.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
.save v(sw_msb_pos) v(swb_msb_pos) v(xmsb_pos.a)
.save @m.xmsb_pos.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmsb_pos.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
.save v(sw_lsb_pos) v(swb_lsb_pos) v(xlsb_pos.a)
.save @m.xlsb_pos.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlsb_pos.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
.save v(outp_neg) v(outn_neg)
.save v(sw_main_neg) v(swb_main_neg) v(xmain_neg.a)
.save @m.xmain_neg.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmain_neg.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
.save v(sw_msb_neg) v(swb_msb_neg) v(xmsb_neg.a)
.save @m.xmsb_neg.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmsb_neg.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
.save v(sw_lsb_neg) v(swb_lsb_neg) v(xlsb_neg.a)
.save @m.xlsb_neg.xsap.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlsb_neg.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]

.control

* run the edges that no figure reads at loose tolerances
* The first two clock periods write every latch twice, and the rising clock
* edges between the quads' windows only load their data. They run at
* ngspice's default trtol and a chgtol of 1 pC, and everything else at the
* tolerances above: 5 ns before to 70 ns after every measured falling edge,
* and from 325 to 640 ns, since the one cell's latch skew at ss_cold moves by
* 1 ps after a rising edge run loose. Both warm-up periods stay, because with
* only one the main quad's charge at ss_cold moves by about 0.01 fC. The
* measures follow the run in this block, because ngspice takes dot measures
* when a run first stops.
option trtol=7 chgtol=1e-12
stop when time > 325n
run
let tight = 1
foreach stop_time 640n 725n 800n 885n 960n 1045n 1120n 1205n
  delete all
  if tight > 0
    option trtol=1 chgtol=1e-14
  else
    option trtol=7 chgtol=1e-12
  end
  stop when time > $stop_time
  resume
  let tight = 1 - tight
end
delete all
option trtol=1 chgtol=1e-14
resume

* levels for the measures
let out_diff = v(outp) - v(outn)
let half_vddd = v(vddd)[0]/2
let half_vdd = v(vdda)[0]/2
let gate_low = 0.1*v(vdda)[0]
let gate_high = 0.9*v(vdda)[0]

* settled values before and after both switching edges
* The edges at 410 ns (sw rising) and 570 ns (sw falling) are used, so the
* bias has settled and the latch has been written twice before.
meas tran a_pre1 find v(xunit.a) at=405n
meas tran a_post1 find v(xunit.a) at=480n
meas tran a_pre2 find v(xunit.a) at=565n
meas tran a_post2 find v(xunit.a) at=640n
meas tran b_pre1 find v(xunit.b) at=405n
meas tran b_post1 find v(xunit.b) at=480n
meas tran b_pre2 find v(xunit.b) at=565n
meas tran b_post2 find v(xunit.b) at=640n
meas tran out_pre1 find out_diff at=405n
meas tran out_post1 find out_diff at=480n

* extremes around each edge
meas tran a_max1 max v(xunit.a) from=405n to=450n
meas tran a_min1 min v(xunit.a) from=405n to=450n
meas tran a_max2 max v(xunit.a) from=565n to=610n
meas tran a_min2 min v(xunit.a) from=565n to=610n
meas tran b_max1 max v(xunit.b) from=405n to=450n
meas tran b_min1 min v(xunit.b) from=405n to=450n
meas tran b_max2 max v(xunit.b) from=565n to=610n
meas tran b_min2 min v(xunit.b) from=565n to=610n

* peak excursions beyond the settled band
foreach node a b
  foreach edge 1 2
    let high = ({$node}_pre$edge + {$node}_post$edge + abs({$node}_pre$edge - {$node}_post$edge))/2
    let low = ({$node}_pre$edge + {$node}_post$edge - abs({$node}_pre$edge - {$node}_post$edge))/2
    let above = {$node}_max$edge - high
    let below = low - {$node}_min$edge
    let {$node}_peak$edge = (above + below + abs(above - below))/2
  end
  let {$node}_peak_mv = 1000*({$node}_peak1 + {$node}_peak2 + abs({$node}_peak1 - {$node}_peak2))/2
end
print a_peak1 a_peak2 b_peak1 b_peak2 a_peak_mv b_peak_mv

* gate crossing
* From here on, every when and trig measure fails if the cell does not switch,
* and cross1 and cross2 also fail if sw and swb never cross.
meas tran cross1 find v(sw) when v(sw)=v(swb) td=405n cross=1
meas tran cross2 find v(sw) when v(sw)=v(swb) td=565n cross=1
let cross_v = (cross1 + cross2 - abs(cross1 - cross2))/2
print cross_v

* output step and settling
* The settling error is read 5 ns after the clock source's falling edge.
meas tran t_clk1 when v(clk)=$&half_vddd td=405n fall=1
meas tran t_out1 when out_diff=0 td=405n cross=1
meas tran out_late1 find out_diff at=415n
let out_step_mv = 1000*(out_post1 - out_pre1)
let delay_ns = 1e9*(t_out1 - t_clk1)
let settle_pct = 100*abs(out_late1 - out_post1)/abs(out_post1 - out_pre1)
print out_step_mv delay_ns settle_pct

* latch output skew
* A measure keeps 7 digits, so each skew is measured as one interval
* rather than as the difference of two rounded instants.
meas tran skew1 trig v(q) val=$&half_vdd td=405n cross=1 targ v(qb) val=$&half_vdd td=405n cross=1
meas tran skew2 trig v(q) val=$&half_vdd td=565n cross=1 targ v(qb) val=$&half_vdd td=565n cross=1
let skew_ps = 1e12*(abs(skew1) + abs(skew2) + abs(abs(skew1) - abs(skew2)))/2
print skew_ps

* switch gate edges, 10 to 90 %
meas tran sw_rise trig v(sw) val=$&gate_low td=405n rise=1 targ v(sw) val=$&gate_high td=405n rise=1
meas tran sw_fall trig v(sw) val=$&gate_high td=565n fall=1 targ v(sw) val=$&gate_low td=565n fall=1
let rise_ns = 1e9*sw_rise
let fall_ns = 1e9*sw_fall
print rise_ns fall_ns

* switch threshold
* A switch turns on when its gate passes its output by the model's own
* threshold (vth) at the settled bias before each edge, with V_SB near VDDA/2.
* The devices are read by name, so murdac_unit_switch must be a schematic here.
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

* switched nodes and source-side thresholds of the held-code quads
foreach copy pos neg
  let a_main_{$copy} = v(xmain_{$copy}.a)
  let a_msb_{$copy} = v(xmsb_{$copy}.a)
  let a_lsb_{$copy} = v(xlsb_{$copy}.a)
  foreach quad main msb lsb
    let vt_outp_{$quad}_{$copy} = @m.x{$quad}_{$copy}.xsap.msky130_fd_pr__nfet_01v8_lvt[vth]
    let vt_outn_{$quad}_{$copy} = @m.x{$quad}_{$copy}.xsan.msky130_fd_pr__nfet_01v8_lvt[vth]
  end
  let i_out_{$copy} = (v(outp_{$copy}) - v(outn_{$copy}))/100
end

* charge, crossing and node a at each held-code edge
* Each quad switches on at its first edge and back at its second, 160 ns
* later. The charge error is the output charge less that of an ideal step at
* the gate crossing, from 5 ns before the clock edge to 70 ns after it.
let quad_index = 0
foreach quad main msb lsb
  foreach copy pos neg
    foreach edge 1 2
      let t_edge = 410e-9 + 320e-9*quad_index + 160e-9*($edge - 1)
      let t_start = t_edge - 5e-9
      let t_stop = t_edge + 70e-9
      let t_peak = t_edge + 40e-9
      meas tran t_cross_{$quad}_{$copy}_$edge when v(sw_{$quad}_{$copy})=v(swb_{$quad}_{$copy}) td=$&t_start cross=1
      meas tran v_cross_{$quad}_{$copy}_$edge find v(sw_{$quad}_{$copy}) when v(sw_{$quad}_{$copy})=v(swb_{$quad}_{$copy}) td=$&t_start cross=1
      meas tran i_before_{$quad}_{$copy}_$edge find i_out_{$copy} at=$&t_start
      meas tran i_after_{$quad}_{$copy}_$edge find i_out_{$copy} at=$&t_stop
      meas tran charge_{$quad}_{$copy}_$edge integ i_out_{$copy} from=$&t_start to=$&t_stop
      let q_{$quad}_{$copy}_$edge = charge_{$quad}_{$copy}_$edge - i_before_{$quad}_{$copy}_$edge*(t_cross_{$quad}_{$copy}_$edge - t_start) - i_after_{$quad}_{$copy}_$edge*(t_stop - t_cross_{$quad}_{$copy}_$edge)
      let level_{$quad}_{$copy}_$edge = (i_before_{$quad}_{$copy}_$edge + i_after_{$quad}_{$copy}_$edge)/2

      * switch threshold toward the higher output, settled before the edge
      let on_outp = v(outp_{$copy}) + vt_outp_{$quad}_{$copy}
      let on_outn = v(outn_{$copy}) + vt_outn_{$quad}_{$copy}
      meas tran on_outp_{$quad}_{$copy}_$edge find on_outp at=$&t_start
      meas tran on_outn_{$quad}_{$copy}_$edge find on_outn at=$&t_start
      let on_{$quad}_{$copy}_$edge = (on_outp_{$quad}_{$copy}_$edge + on_outn_{$quad}_{$copy}_$edge + abs(on_outp_{$quad}_{$copy}_$edge - on_outn_{$quad}_{$copy}_$edge))/2

      * node a beyond its settled band
      meas tran a_pre_{$quad}_{$copy}_$edge find a_{$quad}_{$copy} at=$&t_start
      meas tran a_post_{$quad}_{$copy}_$edge find a_{$quad}_{$copy} at=$&t_stop
      meas tran a_max_{$quad}_{$copy}_$edge max a_{$quad}_{$copy} from=$&t_start to=$&t_peak
      meas tran a_min_{$quad}_{$copy}_$edge min a_{$quad}_{$copy} from=$&t_start to=$&t_peak
      let band_high = (a_pre_{$quad}_{$copy}_$edge + a_post_{$quad}_{$copy}_$edge + abs(a_pre_{$quad}_{$copy}_$edge - a_post_{$quad}_{$copy}_$edge))/2
      let band_low = (a_pre_{$quad}_{$copy}_$edge + a_post_{$quad}_{$copy}_$edge - abs(a_pre_{$quad}_{$copy}_$edge - a_post_{$quad}_{$copy}_$edge))/2
      let above = a_max_{$quad}_{$copy}_$edge - band_high
      let below = band_low - a_min_{$quad}_{$copy}_$edge
      let a_peak_{$quad}_{$copy}_$edge = (above + below + abs(above - below))/2
    end
  end
  let quad_index = quad_index + 1
end

* fit q = -tau*i_out + q0 over both levels, edge by edge
foreach quad main msb lsb
  foreach edge 1 2
    let tau_$edge = -(q_{$quad}_pos_$edge - q_{$quad}_neg_$edge)/(level_{$quad}_pos_$edge - level_{$quad}_neg_$edge)
    let q0_$edge = (q_{$quad}_pos_$edge + q_{$quad}_neg_$edge)/2 + tau_$edge*(level_{$quad}_pos_$edge + level_{$quad}_neg_$edge)/2
  end
  let quad_loss_{$quad}_ns = 1e9*(tau_1 + tau_2)/2
  let quad_charge_{$quad}_fc = 1e15*(q0_1 + q0_2)/2

  * make-before-break against the full-scale threshold, worst edge and level
  foreach copy pos neg
    let on_full = (on_{$quad}_{$copy}_1 + on_{$quad}_{$copy}_2 + abs(on_{$quad}_{$copy}_1 - on_{$quad}_{$copy}_2))/2
    let cross_low = (v_cross_{$quad}_{$copy}_1 + v_cross_{$quad}_{$copy}_2 - abs(v_cross_{$quad}_{$copy}_1 - v_cross_{$quad}_{$copy}_2))/2
    let margin_$copy = cross_low - on_full
    let peak_$copy = (a_peak_{$quad}_{$copy}_1 + a_peak_{$quad}_{$copy}_2 + abs(a_peak_{$quad}_{$copy}_1 - a_peak_{$quad}_{$copy}_2))/2
  end
  let mbb_margin_{$quad}_mv = 1000*(margin_pos + margin_neg - abs(margin_pos - margin_neg))/2
  let node_excursion_{$quad}_mv = 1000*(peak_pos + peak_neg + abs(peak_pos - peak_neg))/2
  print quad_loss_{$quad}_ns quad_charge_{$quad}_fc mbb_margin_{$quad}_mv node_excursion_{$quad}_mv
end

* worst of the three quads
let quad_loss_ns = quad_loss_main_ns
let quad_charge_fc = quad_charge_main_fc
let mbb_margin_mv = mbb_margin_main_mv
let node_excursion_mv = node_excursion_main_mv
* An if condition takes no loop variable, so each candidate is copied first.
foreach quad msb lsb
  let loss = quad_loss_{$quad}_ns
  let charge = quad_charge_{$quad}_fc
  let margin = mbb_margin_{$quad}_mv
  let excursion = node_excursion_{$quad}_mv
  if abs(loss) > abs(quad_loss_ns)
    let quad_loss_ns = loss
  end
  if abs(charge) > abs(quad_charge_fc)
    let quad_charge_fc = charge
  end
  if margin < mbb_margin_mv
    let mbb_margin_mv = margin
  end
  if excursion > node_excursion_mv
    let node_excursion_mv = excursion
  end
end
print quad_loss_ns quad_charge_fc mbb_margin_mv node_excursion_mv

* full-scale levels of the main quad's window
let fullscale_pos_ua = 1e6*i_after_main_pos_1
let fullscale_neg_ua = 1e6*i_before_main_neg_1
print fullscale_pos_ua fullscale_neg_ua
quit
.endc

.end
