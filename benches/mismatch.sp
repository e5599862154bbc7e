Murdac unit mismatch

.include ../cells/murdac_bias.spice
.include ../cells/murdac_unit_array.spice
.include ../cells/murdac_diff_array.spice
.include ../cells/murdac_unit_switch.spice

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref 8u
xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias

* every unit steered one way, its outputs held at mid supply and sensed
vsw sw 0 {vdd}
vswn swn 0 0
xunits vdda 0 vbp vbn pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12
+ pu13 pu14 pu15 pu16 pu17 pu18 pu19 pu20 pu21 pu22 pu23 pu24 pu25 pu26 pu27
+ pu28 pu29 pu30 pu31 nu0 nu1 nu2 nu3 nu4 nu5 nu6 nu7 nu8 nu9 nu10 nu11 nu12
+ nu13 nu14 nu15 nu16 nu17 nu18 nu19 nu20 nu21 nu22 nu23 nu24 nu25 nu26 nu27
+ nu28 nu29 nu30 nu31 murdac_unit_array
xunit0 vdda 0 vbpc vbnc sw swn pu0 nu0 op0 on0 murdac_unit_switch
vp0 op0 mid 0
vn0 on0 mid 0
xunit1 vdda 0 vbpc vbnc sw swn pu1 nu1 op1 on1 murdac_unit_switch
vp1 op1 mid 0
vn1 on1 mid 0
xunit2 vdda 0 vbpc vbnc sw swn pu2 nu2 op2 on2 murdac_unit_switch
vp2 op2 mid 0
vn2 on2 mid 0
xunit3 vdda 0 vbpc vbnc sw swn pu3 nu3 op3 on3 murdac_unit_switch
vp3 op3 mid 0
vn3 on3 mid 0
xunit4 vdda 0 vbpc vbnc sw swn pu4 nu4 op4 on4 murdac_unit_switch
vp4 op4 mid 0
vn4 on4 mid 0
xunit5 vdda 0 vbpc vbnc sw swn pu5 nu5 op5 on5 murdac_unit_switch
vp5 op5 mid 0
vn5 on5 mid 0
xunit6 vdda 0 vbpc vbnc sw swn pu6 nu6 op6 on6 murdac_unit_switch
vp6 op6 mid 0
vn6 on6 mid 0
xunit7 vdda 0 vbpc vbnc sw swn pu7 nu7 op7 on7 murdac_unit_switch
vp7 op7 mid 0
vn7 on7 mid 0
xunit8 vdda 0 vbpc vbnc sw swn pu8 nu8 op8 on8 murdac_unit_switch
vp8 op8 mid 0
vn8 on8 mid 0
xunit9 vdda 0 vbpc vbnc sw swn pu9 nu9 op9 on9 murdac_unit_switch
vp9 op9 mid 0
vn9 on9 mid 0
xunit10 vdda 0 vbpc vbnc sw swn pu10 nu10 op10 on10 murdac_unit_switch
vp10 op10 mid 0
vn10 on10 mid 0
xunit11 vdda 0 vbpc vbnc sw swn pu11 nu11 op11 on11 murdac_unit_switch
vp11 op11 mid 0
vn11 on11 mid 0
xunit12 vdda 0 vbpc vbnc sw swn pu12 nu12 op12 on12 murdac_unit_switch
vp12 op12 mid 0
vn12 on12 mid 0
xunit13 vdda 0 vbpc vbnc sw swn pu13 nu13 op13 on13 murdac_unit_switch
vp13 op13 mid 0
vn13 on13 mid 0
xunit14 vdda 0 vbpc vbnc sw swn pu14 nu14 op14 on14 murdac_unit_switch
vp14 op14 mid 0
vn14 on14 mid 0
xunit15 vdda 0 vbpc vbnc sw swn pu15 nu15 op15 on15 murdac_unit_switch
vp15 op15 mid 0
vn15 on15 mid 0
xunit16 vdda 0 vbpc vbnc sw swn pu16 nu16 op16 on16 murdac_unit_switch
vp16 op16 mid 0
vn16 on16 mid 0
xunit17 vdda 0 vbpc vbnc sw swn pu17 nu17 op17 on17 murdac_unit_switch
vp17 op17 mid 0
vn17 on17 mid 0
xunit18 vdda 0 vbpc vbnc sw swn pu18 nu18 op18 on18 murdac_unit_switch
vp18 op18 mid 0
vn18 on18 mid 0
xunit19 vdda 0 vbpc vbnc sw swn pu19 nu19 op19 on19 murdac_unit_switch
vp19 op19 mid 0
vn19 on19 mid 0
xunit20 vdda 0 vbpc vbnc sw swn pu20 nu20 op20 on20 murdac_unit_switch
vp20 op20 mid 0
vn20 on20 mid 0
xunit21 vdda 0 vbpc vbnc sw swn pu21 nu21 op21 on21 murdac_unit_switch
vp21 op21 mid 0
vn21 on21 mid 0
xunit22 vdda 0 vbpc vbnc sw swn pu22 nu22 op22 on22 murdac_unit_switch
vp22 op22 mid 0
vn22 on22 mid 0
xunit23 vdda 0 vbpc vbnc sw swn pu23 nu23 op23 on23 murdac_unit_switch
vp23 op23 mid 0
vn23 on23 mid 0
xunit24 vdda 0 vbpc vbnc sw swn pu24 nu24 op24 on24 murdac_unit_switch
vp24 op24 mid 0
vn24 on24 mid 0
xunit25 vdda 0 vbpc vbnc sw swn pu25 nu25 op25 on25 murdac_unit_switch
vp25 op25 mid 0
vn25 on25 mid 0
xunit26 vdda 0 vbpc vbnc sw swn pu26 nu26 op26 on26 murdac_unit_switch
vp26 op26 mid 0
vn26 on26 mid 0
xunit27 vdda 0 vbpc vbnc sw swn pu27 nu27 op27 on27 murdac_unit_switch
vp27 op27 mid 0
vn27 on27 mid 0
xunit28 vdda 0 vbpc vbnc sw swn pu28 nu28 op28 on28 murdac_unit_switch
vp28 op28 mid 0
vn28 on28 mid 0
xunit29 vdda 0 vbpc vbnc sw swn pu29 nu29 op29 on29 murdac_unit_switch
vp29 op29 mid 0
vn29 on29 mid 0
xunit30 vdda 0 vbpc vbnc sw swn pu30 nu30 op30 on30 murdac_unit_switch
vp30 op30 mid 0
vn30 on30 mid 0
xunit31 vdda 0 vbpc vbnc sw swn pu31 nu31 op31 on31 murdac_unit_switch
vp31 op31 mid 0
vn31 on31 mid 0

* DIFF-DAC pair, MSBs sensed through their cascoded switches as a unit is
* Every other bit is held at mid supply.
xarray vdda 0 vbp vbn mid
+ pa6 mid mid mid mid mid mid na6 mid mid mid mid mid mid
+ pb6 mid mid mid mid mid mid nb6 mid mid mid mid mid mid
+ murdac_diff_array
xswa6 vdda 0 vbpc vbnc sw swn pa6 na6 opa6 ona6 murdac_unit_switch
xswb6 vdda 0 vbpc vbnc sw swn pb6 nb6 opb6 onb6 murdac_unit_switch
vpa6 opa6 mid 0
vna6 ona6 mid 0
vpb6 opb6 mid 0
vnb6 onb6 mid 0

.control
op

* collect each unit's current, the mean of its source and sink
let unit = vector(32)
let k = 0
while k < 32
  let unit[k] = (i(vp$&k) - i(vn$&k))/2
  let k = k + 1
end

* report the spread of one sample
let unit_mean_ua = mean(unit)*1e6
let unit_sigma_pct = 100*sqrt(mean((unit - mean(unit))^2)*32/31)/mean(unit)
let msb_ratio_a = (i(vpa6) - i(vna6))/2/mean(unit)
let msb_ratio_b = (i(vpb6) - i(vnb6))/2/mean(unit)
print unit_mean_ua unit_sigma_pct msb_ratio_a msb_ratio_b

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
