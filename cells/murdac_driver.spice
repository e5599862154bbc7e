* Murdac switch driver

.subckt murdac_driver vdda vssa in inb sw swb

* Each gate is a NAND of its input and a buffered copy of the other gate. The
* buffer trips high and late, so a gate is released only once the other gate
* is within a few tens of millivolts of VDDA, and then falls fast. At ss_cold
* the switch threshold is only 30 mV below VDDA, which sets the buffer's delay.

* sw pull-up
* wide, so that sw is close to VDDA before the buffer releases swb
xsw_up sw inb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds sw against the kick of the input edge until swb is up
xsw_hold sw sw_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* sw pull-down, enabled once swb is up
* wide for a fast fall through the threshold; next to sw, so its source is already low
xsw_enable sw sw_en sw_stack vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* as the enable device
xsw_down sw_stack inb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* swb sensed for the sw pull-down
* five times the NMOS, which puts the trip point high
xswb_sense_p swb_n swb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, its slow fall is most of the wait
xswb_sense_n swb_n swb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the enable and hold gates, about 5 fF
xsw_en_p sw_en swb_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, its edge only clears the enable before the next sample
xsw_en_n sw_en swb_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* swb pull-up
* wide, so that swb is close to VDDA before the buffer releases sw
xswb_up swb in vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds swb against the kick of the input edge until sw is up
xswb_hold swb swb_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* swb pull-down, enabled once sw is up
* wide for a fast fall through the threshold; next to swb, so its source is already low
xswb_enable swb swb_en swb_stack vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* as the enable device
xswb_down swb_stack in vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* sw sensed for the swb pull-down
* five times the NMOS, which puts the trip point high
xsw_sense_p sw_n sw vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, its slow fall is most of the wait
xsw_sense_n sw_n sw vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the enable and hold gates, about 5 fF
xswb_en_p swb_en sw_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, its edge only clears the enable before the next sample
xswb_en_n swb_en sw_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends murdac_driver
