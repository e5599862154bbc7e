Unit spread with source 2 0.3 % low and source 20 0.2 % high

* give batch mode a circuit and an analysis to run
vhold hold 0 0
rhold hold 0 1k

.control
set num_threads=1
op

* set the unit and MSB currents
let source = vector(32)*0 + 8e-6
let sink = vector(32)*0 + 8e-6
let msb = vector(4)*0 + 8e-6
let source[2] = 7.976e-6
let source[20] = 8.016e-6

* check the unit currents
let units = length(source) + length(sink)
if units <> 64
  echo "error: the bench holds $&units unit currents, not 64"
  quit 1
end
let weakest = vecmin(source)
if vecmin(sink) < weakest
  let weakest = vecmin(sink)
end
if vecmin(msb) < weakest
  let weakest = vecmin(msb)
end
if weakest <= 0
  echo "error: a unit or MSB carries $&weakest A, so the sense of the currents is wrong"
  quit 1
end

* take the worst unit's distance from the mean, then the mean unit over each MSB
let unit_spread_pct = 100*vecmax(abs(source - mean(source)))/mean(source)
print unit_spread_pct
let unit_spread_pct = 100*vecmax(abs(sink - mean(sink)))/mean(sink)
print unit_spread_pct
let main_over_msb = mean(source)/msb[0]
print main_over_msb
let main_over_msb = mean(source)/msb[1]
print main_over_msb
let main_over_msb = mean(sink)/msb[2]
print main_over_msb
let main_over_msb = mean(sink)/msb[3]
print main_over_msb
.endc

.end
