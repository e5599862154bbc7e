* Murdac bias

.subckt murdac_bias vdda vssa iref vbp vbn

* reference input, low-voltage cascode
* res_high_po 0.69 x 40 um, about 19 kOhm: 0.14 to 0.17 V from the cascode gates
* down to the mirror gate, which holds both mirror drains near 0.18 V
xrcas iref mgate vssa sky130_fd_pr__res_high_po w=0.69 l=40
* W/L 40 at L = 2: weak inversion, so that it saturates on 0.1 V
xmrefc mgate iref nref vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 mult=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 4 for matching and a low output conductance near 0.18 V
xmref nref mgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down of the source replica
* Both copy the reference pair. The cascode must stay saturated with vbp at
* 0.30 V (ss_cold), which leaves it 0.1 V above the mirror drain.
xmpull npull mgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpullc vbp iref npull vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 mult=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* source replica, diode connected through a cascode
* the unit's own resistor and source device
xrpd vdda spd vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpd pdrain vbp spd vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* lvt, W/L 40: a V_SG of 0.6 to 0.8 V above the 0.18 V gate puts the replica's
* drain within 0.15 V of the unit's drain at tt and ss_cold. At ff_hot, vbp is
* already at the unit's drain level and the cascode runs in triode.
xmpk vbp nref pdrain vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 mult=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* source replica feeding the sink replica
* the unit's own resistor and source device again
xrpc vdda spc vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpc vbn vbp spc vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30

* sink replica, diode connected through a cascode
* W/L 80 with its gate at vdda: at ss_cold it saturates and holds the replica's
* drain at 0.82 V, next to the unit's 0.79 V, instead of vbn (1.12 V). At tt and
* ff_hot it runs in triode, where vbn is already about 0.1 V from the unit's drain.
xmnk vbn vdda ndrain vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 mult=8
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* the unit's own sink device and resistor
xmnd ndrain vbn snd vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnd snd vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

* bias decoupling
* 20 x 20 um MIM, about 0.8 pF each, holds the bias lines against switch kickback
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends murdac_bias
