* Murdac unit switch: the cascodes and steering quad of a main unit or a DIFF-DAC bit

.subckt murdac_unit_switch vdda vssa vbpc vbnc sw swb p n outp outn

* cascodes
* One cell for the 32 main units and the 14 DIFF-DAC bits, so that every bit, the MSB
* too, switches as a unit does. The cascodes sit beside the quad and hold the
* array's spread drains and wiring still.
xmpc a vbpc p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc b vbnc n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches
* The source side in an isolated p-well tied to its output
xsap outp sw a outp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsan outn swb a outn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn outn sw b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp outp swb b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends murdac_unit_switch
