Murdac output noise at mid code

.include ../cells/murdac_core.spice

* supplies, reference and mid-supply loads
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref dc 8u ac 1
* The loads stand for the virtual ground that follows the DAC, so they are noiseless.
rlp outp mid 100 noisy=0
rln outn mid 100 noisy=0

* mid code: 16 units on, diffa = 64, diffb = 63, clock stopped high
vhi hi 0 {vdd}
vlo lo 0 0
vclk clks 0 {vdd}
rclk clks clk 500
xcore vdda 0 iref lo clk lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo hi hi hi hi
+ hi hi outp outn murdac_core

* start from the state that one clock edge loaded
* A static latch has no clock level at which it is transparent from its input
* to its output, so a DC operating point on its own can leave any latch in
* either state or at its balance point. The loading deck clocks the code in and
* writes every node voltage, and the operating point starts from there.
.include mid_state.nodeset

.control
op

* print the code that the latches hold
let half = v(vdda)/2
let main_units_on = 0
let latch_errors = 0
let k = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let state = v(xcore.xlat{$unit}.slave) gt half
  let main_units_on = main_units_on + state
  let latch_errors = latch_errors + (state ne (k lt 16))
  let k = k + 1
end
let diffa_code = 0
let diffb_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let diffa_code = diffa_code + weight*(v(xcore.xlatda{$bit}.slave) gt half)
  let diffb_code = diffb_code + weight*(v(xcore.xlatdb{$bit}.slave) gt half)
  let weight = 2*weight
end
let latch_errors = latch_errors + (diffa_code ne 64) + (diffb_code ne 63)
let mid_current_ua = (v(outp) - v(outn))/100*1e6
print main_units_on diffa_code diffb_code latch_errors mid_current_ua

* stop when the code did not take, since the noise would then belong to another code
* A latch left at its balance point also gives about zero current, so every
* latch is read above.
if latch_errors > 0 | abs(mid_current_ua) > 1
  echo "error: the latches hold another code than mid code, or the mid-code current $&mid_current_ua uA exceeds 1 uA"
  quit 1
end

* Ask for no per-device summary, which holds every device's contribution at every point (1.2 GB).
noise v(outp,outn) iref dec 10 20 20k
setplot noise2

* integrate the differential output current, 20 Hz to 20 kHz
let noise_na = onoise_total/100*1e9
print noise_na

* A-weight the differential output current density
* Like noise_na, both A-weighted figures are a .noise estimate for a clocked circuit with its clock stopped.
setplot noise1
let current_density = onoise_spectrum/100
let points = length(frequency)
let first_hz = frequency[0]
let last_hz = frequency[points - 1]
if abs(first_hz - 20) > 1e-6 | abs(last_hz - 20e3) > 1e-3
  echo "error: the density spans $&first_hz to $&last_hz Hz, not 20 Hz to 20 kHz"
  quit 1
end
let a_curve = 12194^2*frequency^4/((frequency^2 + 20.6^2)*sqrt((frequency^2 + 107.7^2)*(frequency^2 + 737.9^2))*(frequency^2 + 12194^2))
let a_curve_1k = 12194^2*1e12/((1e6 + 20.6^2)*sqrt((1e6 + 107.7^2)*(1e6 + 737.9^2))*(1e6 + 12194^2))
let weighted = (current_density*a_curve/a_curve_1k)^2*frequency

* integrate over log frequency, which suits the 10 points a decade
let log_frequency = ln(frequency)
let power = 0
let k = 1
while k < points
  let power = power + (weighted[k] + weighted[k - 1])*(log_frequency[k] - log_frequency[k - 1])/2
  let k = k + 1
end

* compare with a full-scale sine, 512 uA peak differential
let noise_a_na = sqrt(power)*1e9
let dr_a_db = db(512e-6/sqrt(2)/sqrt(power))
print noise_a_na dr_a_db

* write the density, A/sqrt(Hz), for make noise-png
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt current_density
.endc

.end
