Murdac bias start-up

.include ../cells/murdac_bias.spice
.include ../cells/murdac_unit.spice

* supply ramp from zero, reference present throughout
vvdda vdda 0 pwl(0 0 10u {vdd} 20u {vdd})
iref vdda iref 8u

* dut: the bias and one unit steered to outp
* The unit's current passes both cascodes, so it also shows that their gates came up.
* The switch gates and the load midpoint follow the ramp, so that no junction
* is forward biased while vdda is low.
xbias vdda 0 iref vbp vbn vbpc vbnc murdac_bias
xunit vdda 0 vbp vbn vbpc vbnc vdda 0 outp outn murdac_unit
emid mid 0 vdda 0 0.5

* loads, sensed
vip outp lp 0
rlp lp mid 100
vin outn ln 0
rln ln mid 100

.control
tran 10n 20u

* take both unit currents over the last microsecond
meas tran p_end avg i(vip) from=19u to=20u
meas tran n_end avg i(vin) from=19u to=20u
let startup_p_ua = p_end*1e6
let startup_n_ua = -n_end*1e6
let startup_ua = startup_p_ua
if startup_n_ua < startup_p_ua
  let startup_ua = startup_n_ua
end
print startup_ua startup_p_ua startup_n_ua

* take the cascode gates at the end
meas tran vbpc_end avg v(vbpc) from=19u to=20u
meas tran vbnc_end avg v(vbnc) from=19u to=20u
let startup_vbpc_v = vbpc_end
let startup_vbnc_v = vbnc_end
print startup_vbpc_v startup_vbnc_v

* fail when either unit current is more than 5 % short of 8 uA
if startup_ua < 7.6
  echo "error: the bias did not start, unit current $&startup_ua uA"
  quit 1
end
.endc

.end
