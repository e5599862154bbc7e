* Murdac bias

.subckt murdac_bias vdda vssa iref vbp vbn vbpc vbnc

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
* a copy of the unit's cascode, so that the replica's drain sits exactly at the
* unit's spread drains
xmpk vbp vbpc pdrain vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* source replica feeding the sink replica
* the unit's own resistor and source device again
xrpc vdda spc vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpc pdc vbp spc vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* the unit's cascode again, so that this copy also sees the unit's drain voltage
xmpcc vbn vbpc pdc vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink replica, diode connected through a cascode
* a copy of the unit's cascode, as on the source side
xmnk vbn vbnc ndrain vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* the unit's own sink device and resistor
xmnd ndrain vbn snd vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnd snd vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

* source cascode gate
* 8 uA across 56 kOhm and then a copy of the cascode's own V_SG, so that every
* cascode holds its spread drains 0.45 V below VDDA, inside saturation at every corner
xrpcs vdda spcs vssa sky130_fd_pr__res_high_po w=0.69 l=118
xmpcd vbpc vbpc spcs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcm npcm mgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcmc vbpc iref npcm vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 mult=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink cascode gate
* 8 uA through 68 kOhm and a copy of the cascode's own V_GS puts the sink's spread
* drains near 0.55 V. An lvt PMOS mirror feeds it, because vbnc is within 0.32 V of VDDA at ss_cold.
xmncm pmir mgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpmir pmir pmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpmo vbnc pmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncd vbnc vbnc sncs vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrncs sncs vssa vssa sky130_fd_pr__res_high_po w=0.69 l=144

* bias decoupling
* 20 x 20 um MIM, about 0.8 pF each, holds the bias lines against switch kickback
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbpc vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbnc vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends murdac_bias
