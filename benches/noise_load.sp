Murdac mid code loaded for the noise bench

.include ../cells/murdac_core.spice

* supplies and reference, as in the noise deck
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref dc 8u
rlp outp mid 100
rln outn mid 100

* mid code: 16 units on, diffa = 64, diffb = 63
* One falling clock edge loads the code into every latch, and the clock then
* stops high, where the noise deck holds it.
vhi hi 0 {vdd}
vlo lo 0 0
vclk clks 0 pwl(0 {vdd} 40n {vdd} 40.3n 0 120n 0 120.3n {vdd})
rclk clks clk 500
xcore vdda 0 iref lo clk lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo hi hi hi hi
+ hi hi outp outn murdac_core

.control
* load the code, then write every node voltage for the noise deck's operating point
tran 1n 240n
wrnodev mid_state.ic
.endc

.end
