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
xunit0 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit1 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit2 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit3 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit4 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit5 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit6 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit7 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit8 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit9 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit10 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit11 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit12 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit13 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit14 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit15 vdda 0 vbp vbn vbpc vbnc sw swn outp outn murdac_unit
xunit16 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit17 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit18 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit19 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit20 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit21 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit22 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit23 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit24 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit25 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit26 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit27 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit28 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit29 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit30 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
xunit31 vdda 0 vbp vbn vbpc vbnc upper uppern outp outn murdac_unit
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
