* Murdac unit current cell

.subckt murdac_unit vdda vssa vbp vbn sw swb outp outn

* degenerated source
* res_high_po 1.41 x 90 um: 21 kOhm, 0.17 V at 8 uA, 127 um2 for matching
xrp vdda sp vssa sky130_fd_pr__res_high_po w=1.41 l=90
* 64 devices of 0.86/1.1 um: W/L 50 keeps V_SG near 1.1 V at ss_cold, 60 um2 of gate
xmp a vbp sp vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30

* degenerated sink
* 64 devices of 1.0/1.6 um: 102 um2 of gate keeps the sink's flicker noise in budget
xmn b vbn sn vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* res_high_po 0.69 x 93 um: 44 kOhm, 0.35 V at 8 uA, 64 um2
xrn sn vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

* steering switches
* The source side sees V_GS of only 0.78 V with its body 0.84 V below it at ss_cold,
* so it is lvt and 8 um wide to carry 8 uA within 35 mV there.
xsap outp sw a vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsan outn swb a vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* The sink side can pull its source lower, so 4 um is enough.
xsbn outn sw b vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp outp swb b vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends murdac_unit
