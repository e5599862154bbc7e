Murdac bias start-up

.include ../cells/murdac_bias.spice
.include ../cells/murdac_unit_array.spice
.include ../cells/murdac_unit_switch.spice

* supply ramp from zero, reference present throughout
vvdda vdda 0 pwl(0 0 10u {vdd} 1 {vdd})
iref vdda iref 8u

* settle, as a power-on reset would drive it
* It follows the supply during the ramp and falls 10 ms after the ramp ends,
* with a 1 ns edge from a 1 kOhm gate.
vsettle settle_source 0 pwl(0 0 10u {vdd} 10.01m {vdd} 10.010001m 0)
rsettle settle_source settle 1k

* dut: the bias and one unit steered to outp
* The unit's current passes both cascodes, so it also shows that their gates came up.
* The switch gates and the load midpoint follow the ramp, so that no junction
* is forward biased while vdda is low.
xbias vdda 0 iref settle vbp vbn vbpc vbnc murdac_bias
* Unit 0 of the array is the cell under test, and the other units' drains follow mid.
xunits vdda 0 vbp vbn pd mid mid mid mid mid mid mid mid
+ mid mid mid mid mid mid mid mid mid mid mid mid
+ mid mid mid mid mid mid mid mid mid mid mid nd
+ mid mid mid mid mid mid mid mid mid mid mid mid
+ mid mid mid mid mid mid mid mid mid mid mid mid
+ mid mid mid mid mid mid mid murdac_unit_array
xunit vdda 0 vbpc vbnc vdda 0 pd nd outp outn murdac_unit_switch
emid mid 0 vdda 0 0.5

* loads, sensed
vip outp lp 0
rlp lp mid 100
vin outn ln 0
rln ln mid 100

.control
* The filter's time constant is near 0.2 s, so the run goes on for a second
* after the bypass opens, in steps of at most 1 ms once it has settled. Gear
* integration, because the trapezoidal rule rings on the lines' 20 GOhm nodes.
option method=gear
tran 10n 1 0 1m

* take both unit currents over the last 10 ms
meas tran p_end avg i(vip) from=0.99 to=1
meas tran n_end avg i(vin) from=0.99 to=1
let startup_p_ua = p_end*1e6
let startup_n_ua = -n_end*1e6

* report the current farther from 8 uA, so that one row holds both sides
let startup_ua = startup_p_ua
if abs(startup_n_ua - 8) > abs(startup_p_ua - 8)
  let startup_ua = startup_n_ua
end
print startup_ua startup_p_ua startup_n_ua

* take the cascode gates at the end
meas tran vbpc_end avg v(vbpc) from=0.99 to=1
meas tran vbnc_end avg v(vbnc) from=0.99 to=1
let startup_vbpc_v = vbpc_end
let startup_vbnc_v = vbnc_end
print startup_vbpc_v startup_vbnc_v

* time from the end of the ramp until both units stay within 0.1 % of their end values
* The bypass holds the lines until 10 ms, so this is read up to the release.
let p_error = abs(i(vip)/p_end - 1)
let n_error = abs(i(vin)/n_end - 1)
meas tran p_last when p_error=1e-3 cross=last from=0 to=10m
meas tran n_last when n_error=1e-3 cross=last from=0 to=10m
let startup_settle_us = (p_last - 10u)*1e6
if n_last > p_last
  let startup_settle_us = (n_last - 10u)*1e6
end
print startup_settle_us

* largest lasting step of either unit once the bypass has opened
* The settle edge itself kicks the lines for some tens of ns, so the first
* microsecond after it is left out.
meas tran p_step max p_error from=10.011m to=1
meas tran n_step max n_error from=10.011m to=1
let release_step_pct = 100*p_step
if n_step > p_step
  let release_step_pct = 100*n_step
end
print release_step_pct

* fail when either unit current is more than 5 % short of 8 uA
if startup_p_ua < 7.6 | startup_n_ua < 7.6
  echo "error: the bias did not start, unit currents $&startup_p_ua and $&startup_n_ua uA"
  quit 1
end
.endc

.end
