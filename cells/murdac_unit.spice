* Murdac unit current cell

.subckt murdac_unit vdda vssa vbp vbn vbpc vbnc sw swb outp outn

* degenerated source
* res_high_po 1.41 x 90 um: 21 kOhm, 0.17 V at 8 uA, 127 um2 for matching
xrp vdda sp vssa sky130_fd_pr__res_high_po w=1.41 l=90
* 64 devices of 0.86/1.1 um: W/L 50 keeps V_SG near 1.1 V at ss_cold, 60 um2 of gate
xmp pd vbp sp vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* source cascode
* lvt, because its gate sits only 0.3 V above ground at ss_cold; it holds the 64
* spread drains still, so only its own drain and the switches move with the output
xmpc a vbpc pd vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated sink
* 64 devices of 1.0/1.6 um: 102 um2 of gate keeps the sink's flicker noise in budget
xmn nd vbn sn vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* res_high_po 0.69 x 93 um: 44 kOhm, 0.35 V at 8 uA, 64 um2
xrn sn vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93
* sink cascode
* lvt and wide, so that it saturates within the 0.1 to 0.2 V left at ss_cold
xmnc b vbnc nd vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches
* The source side sits in an isolated p-well tied to its output, so its threshold
* carries no body bias. 2 um keeps the gate crossing 50 mV above it at ss_cold.
xsap outp sw a outp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsan outn swb a outn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sink side has 0.8 V of gate drive at ss_cold, so 1 um is enough and
* leaves the least junction on node b.
xsbn outn sw b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp outp swb b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends murdac_unit
