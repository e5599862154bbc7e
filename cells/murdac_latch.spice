* Murdac retiming latch

.subckt murdac_latch vdda vssa clk d q qb

* clock input, about 1.1 fF
* minimum, the only load on the shared clock line
xclkin_n clk_n0 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, the only load on the shared clock line
xclkin_p clk_n0 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock buffer
* twice minimum, drives both phase stages
xclkbuf_n clk_p0 clk_n0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the NMOS for equal edges
xclkbuf_p clk_p0 clk_n0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* inverted phase
* as the buffer, drives six gates
xclkn_n clkn clk_p0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the NMOS for equal edges
xclkn_p clkn clk_p0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* true phase
* The true phase passes through a gate that is always on, so that it lags
* clk_p0 about as much as clkn does and the slave gate halves open together.
* matches the inverter's NMOS
xclkp_n clk_p0 vdda clkp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches the inverter's PMOS
xclkp_p clk_p0 vssa clkp vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* master input gate, open while clk is high
* minimum, d has 80 ns to settle
xmaster_in_n d clkp master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, d has 80 ns to settle
xmaster_in_p d clkn master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* master inverter
* minimum pull-down
xmaster_inv_n master_n master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* three times the NMOS, balanced for the slave write
xmaster_inv_p master_n master vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.10 ps=3.10

* master keeper, active while clk is low
* minimum, holds master against leakage only
xmaster_hold_n1 master_hold_n master_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, clocked enable
xmaster_hold_n2 master clkn master_hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, holds master against leakage only
xmaster_hold_p1 master_hold_p master_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, clocked enable
xmaster_hold_p2 master clkp master_hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave write drivers
* Each is fed from a node that no write gate touches, because the charge shared
* when the slave opens would otherwise kick the second of two chained drivers
* and delay one output by about 30 ps.
* minimum pull-down
xwrite_n write master_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* three times the NMOS, as the master inverter
xwrite_p write master_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.10 ps=3.10
* minimum pull-down
xwrite_b_n write_n master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* three times the NMOS, as the master inverter
xwrite_b_p write_n master vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.10 ps=3.10

* slave write gates, open while clk is low
* minimum, passes the low level
xslave_in_n slave clkn write vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* wider, so that the high level passes as fast as the low one
xslave_in_p slave clkp write vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* minimum, passes the low level
xslave_in_b_n slave_n clkn write_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* wider, so that the high level passes as fast as the low one
xslave_in_b_p slave_n clkp write_n vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* slave keepers, active while clk is high
* They are clocked, so that neither slave node fights a keeper while it is written.
* long, holds slave_n against leakage only
xslave_hold_n1 slave_hold_n slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, clocked enable
xslave_hold_n2 slave_n clkp slave_hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, holds slave_n against leakage only
xslave_hold_p1 slave_hold_p slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, clocked enable
xslave_hold_p2 slave_n clkn slave_hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, holds slave against leakage only
xslave_hold_b_n1 slave_hold_b_n slave_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, clocked enable
xslave_hold_b_n2 slave clkp slave_hold_b_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* long, holds slave against leakage only
xslave_hold_b_p1 slave_hold_b_p slave_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, clocked enable
xslave_hold_b_p2 slave clkn slave_hold_b_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
* twice minimum, drives about 10 fF of driver input
xq_n q slave_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2.5 times the NMOS, which keeps q and qb within 11 ps at every corner
xq_p q slave_n vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.61 as=0.61 pd=4.78 ps=4.78
* twice minimum, drives about 10 fF of driver input
xqb_n qb slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2.5 times the NMOS, which keeps q and qb within 11 ps at every corner
xqb_p qb slave vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.61 as=0.61 pd=4.78 ps=4.78

.ends murdac_latch
