* Murdac switch driver

.subckt murdac_driver vdda vssa in inb sw swb

* The two gates form a NAND pair, so that a gate can fall only once the other
* gate has risen past the hold PMOS's threshold. The pull-ups are wide and the
* pull-downs long, which keeps the crossing within 20 mV of VDDA at the corners.

* sw pull-up
* wide, the rising gate must pass the switch threshold first
xsw_up sw inb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* holds sw at VDDA until swb is nearly up
xsw_hold sw swb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* sw pull-down
* long, the falling gate leaves VDDA slowly
xsw_down sw inb sw_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, enabled by swb
xsw_enable sw_stack swb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* swb pull-up
* wide, the rising gate must pass the switch threshold first
xswb_up swb in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* holds swb at VDDA until sw is nearly up
xswb_hold swb sw vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* swb pull-down
* long, the falling gate leaves VDDA slowly
xswb_down swb in swb_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, enabled by sw
xswb_enable swb_stack sw vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends murdac_driver
