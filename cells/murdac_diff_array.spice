* Murdac DIFF-DAC element pair

.subckt murdac_diff_array vdda vssa vbp vbn outp
+ pa6 pa5 pa4 pa3 pa2 pa1 pa0
+ na6 na5 na4 na3 na2 na1 na0
+ pb6 pb5 pb4 pb3 pb2 pb1 pb0
+ nb6 nb5 nb4 nb3 nb2 nb1 nb0

* element a, sources
* The MSB is 64 of the unit's own devices on its own 21 kOhm, so it equals a main unit.
xrpa6 vdda spa6 vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpa6 pa6 vbp spa6 vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* The six LSBs and a one-LSB dummy share one 21 kOhm, so it carries 8 uA like every other.
xrpal vdda spal vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpa5 pa5 vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=32 mult=32
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpa4 pa4 vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=16 mult=16
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpa3 pa3 vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=8 mult=8
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpa2 pa2 vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=4 mult=4
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpa1 pa1 vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=2 mult=2
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpa0 pa0 vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=1 mult=1
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* dummy source and sink both end on outp, where they cancel
xmpad outp vbp spal vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=1 mult=1
+ ad=0.25 as=0.25 pd=2.30 ps=2.30

* element a, sinks
xmna6 na6 vbn sna6 vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna6 sna6 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93
xmna5 na5 vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=32 mult=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna4 na4 vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=16 mult=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna3 na3 vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna2 na2 vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna1 na1 vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna0 na0 vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=1 mult=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnad outp vbn snal vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=1 mult=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnal snal vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

* element b, sources
* The MSB is 64 of the unit's own devices on its own 21 kOhm, so it equals a main unit.
xrpb6 vdda spb6 vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpb6 pb6 vbp spb6 vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* The six LSBs and a one-LSB dummy share one 21 kOhm, so it carries 8 uA like every other.
xrpbl vdda spbl vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpb5 pb5 vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=32 mult=32
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpb4 pb4 vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=16 mult=16
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpb3 pb3 vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=8 mult=8
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpb2 pb2 vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=4 mult=4
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpb1 pb1 vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=2 mult=2
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
xmpb0 pb0 vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=1 mult=1
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* dummy source and sink both end on outp, where they cancel
xmpbd outp vbp spbl vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=1 mult=1
+ ad=0.25 as=0.25 pd=2.30 ps=2.30

* element b, sinks
xmnb6 nb6 vbn snb6 vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb6 snb6 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93
xmnb5 nb5 vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=32 mult=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb4 nb4 vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=16 mult=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb3 nb3 vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 nb2 vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb1 nb1 vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb0 nb0 vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=1 mult=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbd outp vbn snbl vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=1 mult=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnbl snbl vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

.ends murdac_diff_array
