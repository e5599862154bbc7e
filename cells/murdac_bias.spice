* Murdac bias

.subckt murdac_bias vdda vssa iref settle vbp vbn vbpc vbnc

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
xmpullc vbp_raw iref npull vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 mult=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* source replica, diode connected through a cascode
* the unit's own resistor and source device
xrpd vdda spd vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpd pdrain vbp_raw spd vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* a copy of the unit's cascode, so that the replica's drain sits exactly at the
* unit's spread drains
xmpk vbp_raw vbpc_raw pdrain vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* source replica feeding the sink replica
* the unit's own resistor and source device again
xrpc vdda spc vssa sky130_fd_pr__res_high_po w=1.41 l=90
xmpc pdc vbp_raw spc vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64
+ ad=0.25 as=0.25 pd=2.30 ps=2.30
* the unit's cascode again, so that this copy also sees the unit's drain voltage
xmpcc vbn_raw vbpc_raw pdc vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink replica, diode connected through a cascode
* a copy of the unit's cascode, as on the source side
xmnk vbn_raw vbnc_raw ndrain vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* the unit's own sink device and resistor
xmnd ndrain vbn_raw snd vssa sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnd snd vssa vssa sky130_fd_pr__res_high_po w=0.69 l=93

* source cascode gate
* 8 uA across 56 kOhm and then a copy of the cascode's own V_SG, so that every
* cascode holds its spread drains 0.45 V below VDDA, inside saturation at every corner
xrpcs vdda spcs vssa sky130_fd_pr__res_high_po w=0.69 l=118
xmpcd vbpc_raw vbpc_raw spcs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcm npcm mgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcmc vbpc_raw iref npcm vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 mult=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink cascode gate
* 8 uA through 63 kOhm and a copy of the cascode's own V_GS puts the sink's spread
* drains near 0.5 V. An lvt PMOS mirror feeds it, because vbnc is within 0.36 V of VDDA at ss_cold.
* 63 kOhm shares the headroom between the sink and its cascode, which keep at
* least 0.06 V each at the ss_hot and ss_passive_low crossings.
xmncm pmir mgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=4 m=40 mult=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpmir pmir pmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpmo vbnc_raw pmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncd vbnc_raw vbnc_raw sncs vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrncs sncs vssa vssa sky130_fd_pr__res_high_po w=0.69 l=133

* trickle for the pseudo-resistors
* w = 0.42, l = 8 on the mirror gate takes about 55 nA, and the 96:1 mirror below
* gives each pseudo-resistor reference about 0.57 nA. A reference that small keeps
* the ratio devices few, and 0.57 nA into or out of a raw line moves its unit by
* under 0.01 %.
xmtn trickle mgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtd trickle trickle vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=96 mult=96
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtp filter_p trickle vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtpc filter_pc trickle vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtq trickle_n trickle vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtnd trickle_n trickle_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtn1 filter_n trickle_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xmtnc filter_nc trickle_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* pseudo-resistor gate references
* 55 copies of the pseudo-resistor's own device, diode connected from the raw line,
* so that each of the eight in series carries 1/55 of the trickle at zero V_DS and
* the line sees 8 x 55 x kT/q over 0.57 nA, about 2e10 Ohm, at every corner. The
* source lines use lvt NMOS, whose gate stays inside the rails above vbp at 0.30 V,
* and the sink lines PMOS, whose gate stays below vbnc at 1.30 V.
xrefp filter_p filter_p vbp_raw vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=55 mult=55
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xrefpc filter_pc filter_pc vbpc_raw vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=55 mult=55
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xrefn filter_n filter_n vbn_raw vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=55 mult=55
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xrefnc filter_nc filter_nc vbnc_raw vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=55 mult=55
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* pseudo-resistors from the raw lines to the unit lines
* Every device of a line sits in its own well (an isolated p-well for NMOS) tied
* to the raw line, so that no junction on a unit line carries a bias and leaks.
xfp1 vbp_raw filter_p vbp_1 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp2 vbp_1 filter_p vbp_2 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp3 vbp_2 filter_p vbp_3 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp4 vbp_3 filter_p vbp_4 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp5 vbp_4 filter_p vbp_5 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp6 vbp_5 filter_p vbp_6 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp7 vbp_6 filter_p vbp_7 vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfp8 vbp_7 filter_p vbp vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc1 vbpc_raw filter_pc vbpc_1 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc2 vbpc_1 filter_pc vbpc_2 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc3 vbpc_2 filter_pc vbpc_3 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc4 vbpc_3 filter_pc vbpc_4 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc5 vbpc_4 filter_pc vbpc_5 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc6 vbpc_5 filter_pc vbpc_6 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc7 vbpc_6 filter_pc vbpc_7 vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfpc8 vbpc_7 filter_pc vbpc vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn1 vbn_raw filter_n vbn_1 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn2 vbn_1 filter_n vbn_2 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn3 vbn_2 filter_n vbn_3 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn4 vbn_3 filter_n vbn_4 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn5 vbn_4 filter_n vbn_5 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn6 vbn_5 filter_n vbn_6 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn7 vbn_6 filter_n vbn_7 vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfn8 vbn_7 filter_n vbn vbn_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc1 vbnc_raw filter_nc vbnc_1 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc2 vbnc_1 filter_nc vbnc_2 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc3 vbnc_2 filter_nc vbnc_3 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc4 vbnc_3 filter_nc vbnc_4 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc5 vbnc_4 filter_nc vbnc_5 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc6 vbnc_5 filter_nc vbnc_6 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc7 vbnc_6 filter_nc vbnc_7 vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xfnc8 vbnc_7 filter_nc vbnc vbnc_raw sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* start-up bypass
* settle high shorts each pseudo-resistor, so that the unit lines follow the raw
* lines during start-up instead of charging over seconds. Minimum switches keep
* the step that they leave on opening under 0.03 % of a unit. vbn and vbnc sit
* within 0.3 to 0.5 V of VDDA at ss_cold, where an NMOS switch would not conduct,
* so theirs are PMOS on the inverted settle.
xsettlep settle_n settle vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
+ ad=0.24 as=0.24 pd=2.24 ps=2.24
xsettlen settle_n settle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xbyp vbp_raw settle vbp vbp_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xbypc vbpc_raw settle vbpc vbpc_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
xbyn vbn_raw settle_n vbn vbn_raw sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
+ ad=0.24 as=0.24 pd=2.24 ps=2.24
xbync vbnc_raw settle_n vbnc vbnc_raw sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
+ ad=0.24 as=0.24 pd=2.24 ps=2.24

* line capacitors
* The unit gates and the 20 x 20 um MIM give vbp and vbn only about 5 and 7 pF,
* since the degenerated sources follow their gates. Three 30 x 30 um MIM more on
* each (5.4 pF) hold the pseudo-resistor's own kT/C above 20 Hz near 3 uV. The
* 20 x 20 um ones also hold every line against switch kickback.
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcfp1 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp2 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp3 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcfn1 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn2 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn3 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbpc vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbnc vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends murdac_bias
