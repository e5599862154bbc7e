Murdac main unit array at DC

.include ../cells/murdac_bias.spice

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref 8u
xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias

* Each supply reaches the array through its strap. The layout script prints
* 0.2322 ohm for the vdda strap and 0.2735 ohm for the vssa strap, from the
* bus middle to either end, and both carry the whole 256 uA here.
rstrapp vdda vdda_units 0.2322
rstrapn vssa_units 0 0.2735

* main array, every drain held at mid supply and sensed
xdut vdda_units vssa_units vbp vbn
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ murdac_unit_array
vsp0 p0 mid 0
vsp1 p1 mid 0
vsp2 p2 mid 0
vsp3 p3 mid 0
vsp4 p4 mid 0
vsp5 p5 mid 0
vsp6 p6 mid 0
vsp7 p7 mid 0
vsp8 p8 mid 0
vsp9 p9 mid 0
vsp10 p10 mid 0
vsp11 p11 mid 0
vsp12 p12 mid 0
vsp13 p13 mid 0
vsp14 p14 mid 0
vsp15 p15 mid 0
vsp16 p16 mid 0
vsp17 p17 mid 0
vsp18 p18 mid 0
vsp19 p19 mid 0
vsp20 p20 mid 0
vsp21 p21 mid 0
vsp22 p22 mid 0
vsp23 p23 mid 0
vsp24 p24 mid 0
vsp25 p25 mid 0
vsp26 p26 mid 0
vsp27 p27 mid 0
vsp28 p28 mid 0
vsp29 p29 mid 0
vsp30 p30 mid 0
vsp31 p31 mid 0
vsn0 mid n0 0
vsn1 mid n1 0
vsn2 mid n2 0
vsn3 mid n3 0
vsn4 mid n4 0
vsn5 mid n5 0
vsn6 mid n6 0
vsn7 mid n7 0
vsn8 mid n8 0
vsn9 mid n9 0
vsn10 mid n10 0
vsn11 mid n11 0
vsn12 mid n12 0
vsn13 mid n13 0
vsn14 mid n14 0
vsn15 mid n15 0
vsn16 mid n16 0
vsn17 mid n17 0
vsn18 mid n18 0
vsn19 mid n19 0
vsn20 mid n20 0
vsn21 mid n21 0
vsn22 mid n22 0
vsn23 mid n23 0
vsn24 mid n24 0
vsn25 mid n25 0
vsn26 mid n26 0
vsn27 mid n27 0
vsn28 mid n28 0
vsn29 mid n29 0
vsn30 mid n30 0
vsn31 mid n31 0

* DIFF-DAC array on the same bias, its MSBs sensed and every other output at mid supply
xdiff vdda 0 vbp vbn mid
+ pa6 mid mid mid mid mid mid na6 mid mid mid mid mid mid
+ pb6 mid mid mid mid mid mid nb6 mid mid mid mid mid mid
+ murdac_diff_array
vspa6 pa6 mid 0
vspb6 pb6 mid 0
vsna6 mid na6 0
vsnb6 mid nb6 0

.control
op

* collect the unit and MSB currents
let source = vector(32)
let sink = vector(32)
let k = 0
while k < 32
  let source[k] = i(vsp$&k)
  let sink[k] = i(vsn$&k)
  let k = k + 1
end
let msb = vector(4)
let msb[0] = i(vspa6)
let msb[1] = i(vspb6)
let msb[2] = i(vsna6)
let msb[3] = i(vsnb6)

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
