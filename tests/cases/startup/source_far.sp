Start-up figures: the source far from 8 uA, late and with the larger step

* stand-in unit currents, sensed as the bench senses them
ip 0 outp pwl(0 0 10u 8.221200000000001u 20u 8.221200000000001u 40u 8.06u 10.011m 8.06u 10.012m 8.06403u 0.5 8.06u 1 8.06u)
vip outp 0 0
in outn 0 pwl(0 0 10u 7.8106u 20u 7.8106u 30u 7.97u 10.011m 7.97u 10.012m 7.971594u 0.5 7.97u 1 7.97u)
vin outn 0 0
vcp vbpc 0 0.8
vcn vbnc 0 1.26

.control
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
