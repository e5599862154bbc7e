INL and DNL with unit 3 at 7.36 uA and unit 28 at 8.96 uA

* give batch mode a circuit and an analysis to run
vhold hold 0 0
rhold hold 0 1k

.control
set num_threads=1
op

* set the unit currents
let unit = vector(32)*0 + 8e-6
let unit[3] = 7.36e-6
let unit[28] = 8.96e-6

* check the unit currents
let units = length(unit)
if units <> 32
  echo "error: the bench holds $&units unit currents, not 32"
  quit 1
end
let weakest = vecmin(unit)
if weakest <= 0
  echo "error: a unit carries $&weakest A, so the sense of the unit currents is wrong"
  quit 1
end

* step the units on in the fixed-mode thermometer order
* Code m turns on units 0 to m - 1. An on unit feeds outp and an off unit outn, so turning unit k on adds 4 unit(k) to i(outp) - i(outn).
let level = vector(33)
let level[0] = -2*mean(unit)*32
let m = 0
while m < 32
  let level[m + 1] = level[m] + 4*unit[m]
  let m = m + 1
end

* fit the endpoints and take the worst level and step
let step = (level[32] - level[0])/32
let inl = (level - level[0])/step - vector(33)
let dnl = vector(32)
let m = 0
while m < 32
  let dnl[m] = (level[m + 1] - level[m])/step - 1
  let m = m + 1
end
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
print inl_lsb dnl_lsb
.endc

.end
