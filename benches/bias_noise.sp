Murdac bias noise at full scale

* supplies and reference
vvdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
iref vdda iref dc 8u ac 1
xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias

* 32 units on shared outputs into noiseless loads, as the model's block runs wire them
* Units 0 to 15 always steer to outp. Units 16 to 31 steer to outp for full scale
* and to outn for mid code, where the bias noise cancels.
vsw sw 0 {vdd}
vswn swn 0 0
vupper upper 0 {vdd}
vuppern uppern 0 0
xunits vdda 0 vbp vbn pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12
+ pu13 pu14 pu15 pu16 pu17 pu18 pu19 pu20 pu21 pu22 pu23 pu24 pu25 pu26 pu27
+ pu28 pu29 pu30 pu31 nu0 nu1 nu2 nu3 nu4 nu5 nu6 nu7 nu8 nu9 nu10 nu11 nu12
+ nu13 nu14 nu15 nu16 nu17 nu18 nu19 nu20 nu21 nu22 nu23 nu24 nu25 nu26 nu27
+ nu28 nu29 nu30 nu31 murdac_unit_array
xunit0 vdda 0 vbpc vbnc sw swn pu0 nu0 outp outn murdac_unit_switch
xunit1 vdda 0 vbpc vbnc sw swn pu1 nu1 outp outn murdac_unit_switch
xunit2 vdda 0 vbpc vbnc sw swn pu2 nu2 outp outn murdac_unit_switch
xunit3 vdda 0 vbpc vbnc sw swn pu3 nu3 outp outn murdac_unit_switch
xunit4 vdda 0 vbpc vbnc sw swn pu4 nu4 outp outn murdac_unit_switch
xunit5 vdda 0 vbpc vbnc sw swn pu5 nu5 outp outn murdac_unit_switch
xunit6 vdda 0 vbpc vbnc sw swn pu6 nu6 outp outn murdac_unit_switch
xunit7 vdda 0 vbpc vbnc sw swn pu7 nu7 outp outn murdac_unit_switch
xunit8 vdda 0 vbpc vbnc sw swn pu8 nu8 outp outn murdac_unit_switch
xunit9 vdda 0 vbpc vbnc sw swn pu9 nu9 outp outn murdac_unit_switch
xunit10 vdda 0 vbpc vbnc sw swn pu10 nu10 outp outn murdac_unit_switch
xunit11 vdda 0 vbpc vbnc sw swn pu11 nu11 outp outn murdac_unit_switch
xunit12 vdda 0 vbpc vbnc sw swn pu12 nu12 outp outn murdac_unit_switch
xunit13 vdda 0 vbpc vbnc sw swn pu13 nu13 outp outn murdac_unit_switch
xunit14 vdda 0 vbpc vbnc sw swn pu14 nu14 outp outn murdac_unit_switch
xunit15 vdda 0 vbpc vbnc sw swn pu15 nu15 outp outn murdac_unit_switch
xunit16 vdda 0 vbpc vbnc upper uppern pu16 nu16 outp outn murdac_unit_switch
xunit17 vdda 0 vbpc vbnc upper uppern pu17 nu17 outp outn murdac_unit_switch
xunit18 vdda 0 vbpc vbnc upper uppern pu18 nu18 outp outn murdac_unit_switch
xunit19 vdda 0 vbpc vbnc upper uppern pu19 nu19 outp outn murdac_unit_switch
xunit20 vdda 0 vbpc vbnc upper uppern pu20 nu20 outp outn murdac_unit_switch
xunit21 vdda 0 vbpc vbnc upper uppern pu21 nu21 outp outn murdac_unit_switch
xunit22 vdda 0 vbpc vbnc upper uppern pu22 nu22 outp outn murdac_unit_switch
xunit23 vdda 0 vbpc vbnc upper uppern pu23 nu23 outp outn murdac_unit_switch
xunit24 vdda 0 vbpc vbnc upper uppern pu24 nu24 outp outn murdac_unit_switch
xunit25 vdda 0 vbpc vbnc upper uppern pu25 nu25 outp outn murdac_unit_switch
xunit26 vdda 0 vbpc vbnc upper uppern pu26 nu26 outp outn murdac_unit_switch
xunit27 vdda 0 vbpc vbnc upper uppern pu27 nu27 outp outn murdac_unit_switch
xunit28 vdda 0 vbpc vbnc upper uppern pu28 nu28 outp outn murdac_unit_switch
xunit29 vdda 0 vbpc vbnc upper uppern pu29 nu29 outp outn murdac_unit_switch
xunit30 vdda 0 vbpc vbnc upper uppern pu30 nu30 outp outn murdac_unit_switch
xunit31 vdda 0 vbpc vbnc upper uppern pu31 nu31 outp outn murdac_unit_switch
rlp outp mid 100 noisy=0
rln outn mid 100 noisy=0

.control
* KLU breaks .noise
option sparse
op
let full_steered_ua = (v(outp) - v(outn))/100*1e6
print full_steered_ua
if full_steered_ua < 256
  echo "error: the units give $&full_steered_ua uA, so they are not steered to full scale"
  quit 1
end
let supply_v = v(vdda)
set supply = $&supply_v

* measure each filter's corner from its raw line to the unit line
ac dec 20 0.001 1k
let response_p = mag(v(vbp)/v(xbias.vbp_raw))
let response_n = mag(v(vbn)/v(xbias.vbn_raw))
let response_pc = mag(v(vbpc)/v(xbias.vbpc_raw))
let response_nc = mag(v(vbnc)/v(xbias.vbnc_raw))
meas ac filter_p_hz when response_p=0.7071
meas ac filter_n_hz when response_n=0.7071
meas ac filter_pc_hz when response_pc=0.7071
meas ac filter_nc_hz when response_nc=0.7071

* run the noise at full scale, over the audio band and then from 2 Hz
* A tone's THD+N takes the common term's sidebands from about 2 Hz off the tone,
* so the spectra that the model's block runs read start there.
noise v(outp,outn) iref dec 10 20 20k 1
setplot noise2
let full_na = onoise_total/100*1e9
set full = $&full_na
noise v(outp,outn) iref dec 10 2 20k 1
setplot noise4
let full_wide_na = onoise_total/100*1e9
set full_wide = $&full_wide_na
setplot noise3
wrdata bias_noise_full.txt onoise_spectrum

* steer the upper 16 units to outn for mid code and run it again
alter vupper dc = 0
alter vuppern dc = $supply
op
let mid_steered_ua = (v(outp) - v(outn))/100*1e6
print mid_steered_ua
if abs(mid_steered_ua) > 8
  echo "error: the units give $&mid_steered_ua uA, so they are not steered to mid code"
  quit 1
end
noise v(outp,outn) iref dec 10 20 20k 1
setplot noise6
let mid_na = onoise_total/100*1e9
set mid = $&mid_na
noise v(outp,outn) iref dec 10 2 20k 1
setplot noise8
let mid_wide_na = onoise_total/100*1e9
set mid_wide = $&mid_wide_na
setplot noise7
wrdata bias_noise_mid.txt onoise_spectrum

* take the common term from 2 Hz to 20 kHz as well, for the record
let bias_noise_wide_na = sqrt($full_wide^2 - $mid_wide^2)
print bias_noise_wide_na

* take the common term from 20 Hz to 20 kHz as the full-scale power less the mid-code one
* Units' own noise is the same at both codes, and the bias noise cancels at mid code.
let full_na = $full
let mid_na = $mid
if full_na <= mid_na
  echo "error: the full-scale noise $&full_na nA is not above the mid-code noise $&mid_na nA"
  quit 1
end
let bias_noise_fs_na = sqrt(full_na^2 - mid_na^2)
print full_na mid_na bias_noise_fs_na
.endc

.end
