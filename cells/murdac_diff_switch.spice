* Murdac DIFF-DAC bit switches

.subckt murdac_diff_switch vssa sw swb a b outp outn

* steering switches
* The unit's quad, so that the MSB switches exactly like a main unit. The source
* side is 8 um of lvt because V_GS is only 0.78 V with 0.84 V of body bias at ss_cold.
xsap outp sw a vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsan outn swb a vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbn outn sw b vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp outp swb b vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends murdac_diff_switch
