* Murdac bias

.subckt murdac_bias vdda vssa iref vbp vbn

* reference input
* Undegenerated, so that the mirror output still works at the 0.3 V that vbp
* falls to at ss_cold. L = 4 um keeps its current within 4 % of iref although
* its drain moves from 0.3 to 0.95 V over the corners.
xmref iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpull vbp iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* source replica, diode connected
xrpd vdda spd vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpd vbp vbp spd vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30

* source replica feeding the sink replica
xrpc vdda spc vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpc vbn vbp spc vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30

* sink replica, diode connected
xmnd vbn vbn snd vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnd snd vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

* bias decoupling
* 20 x 20 um MIM, about 0.8 pF each, holds the bias lines against switch kickback
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends murdac_bias
