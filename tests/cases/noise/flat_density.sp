A-weighting of a flat density

* A noisy 100 Ohm load gives a flat current density of sqrt(4kT/100).
rload out 0 100
iin 0 out dc 0 ac 1
.temp 27

.control
set num_threads=1
noise v(out) iin dec 10 20 20k 1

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
.endc

.end
