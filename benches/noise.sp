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
vclk clk 0 {vdd}
xcore vdda 0 iref lo clk lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo hi hi hi hi
+ hi hi outp outn murdac_core

* latch states of mid code
.nodeset v(xcore.xlat0.master)={vdd} v(xcore.xlat0.write)={vdd} v(xcore.xlat0.slave)={vdd}
+ v(xcore.xlat0.master_n)=0 v(xcore.xlat0.write_n)=0 v(xcore.xlat0.slave_n)=0
.nodeset v(xcore.xlat1.master)={vdd} v(xcore.xlat1.write)={vdd} v(xcore.xlat1.slave)={vdd}
+ v(xcore.xlat1.master_n)=0 v(xcore.xlat1.write_n)=0 v(xcore.xlat1.slave_n)=0
.nodeset v(xcore.xlat2.master)={vdd} v(xcore.xlat2.write)={vdd} v(xcore.xlat2.slave)={vdd}
+ v(xcore.xlat2.master_n)=0 v(xcore.xlat2.write_n)=0 v(xcore.xlat2.slave_n)=0
.nodeset v(xcore.xlat3.master)={vdd} v(xcore.xlat3.write)={vdd} v(xcore.xlat3.slave)={vdd}
+ v(xcore.xlat3.master_n)=0 v(xcore.xlat3.write_n)=0 v(xcore.xlat3.slave_n)=0
.nodeset v(xcore.xlat4.master)={vdd} v(xcore.xlat4.write)={vdd} v(xcore.xlat4.slave)={vdd}
+ v(xcore.xlat4.master_n)=0 v(xcore.xlat4.write_n)=0 v(xcore.xlat4.slave_n)=0
.nodeset v(xcore.xlat5.master)={vdd} v(xcore.xlat5.write)={vdd} v(xcore.xlat5.slave)={vdd}
+ v(xcore.xlat5.master_n)=0 v(xcore.xlat5.write_n)=0 v(xcore.xlat5.slave_n)=0
.nodeset v(xcore.xlat6.master)={vdd} v(xcore.xlat6.write)={vdd} v(xcore.xlat6.slave)={vdd}
+ v(xcore.xlat6.master_n)=0 v(xcore.xlat6.write_n)=0 v(xcore.xlat6.slave_n)=0
.nodeset v(xcore.xlat7.master)={vdd} v(xcore.xlat7.write)={vdd} v(xcore.xlat7.slave)={vdd}
+ v(xcore.xlat7.master_n)=0 v(xcore.xlat7.write_n)=0 v(xcore.xlat7.slave_n)=0
.nodeset v(xcore.xlat8.master)={vdd} v(xcore.xlat8.write)={vdd} v(xcore.xlat8.slave)={vdd}
+ v(xcore.xlat8.master_n)=0 v(xcore.xlat8.write_n)=0 v(xcore.xlat8.slave_n)=0
.nodeset v(xcore.xlat9.master)={vdd} v(xcore.xlat9.write)={vdd} v(xcore.xlat9.slave)={vdd}
+ v(xcore.xlat9.master_n)=0 v(xcore.xlat9.write_n)=0 v(xcore.xlat9.slave_n)=0
.nodeset v(xcore.xlat10.master)={vdd} v(xcore.xlat10.write)={vdd} v(xcore.xlat10.slave)={vdd}
+ v(xcore.xlat10.master_n)=0 v(xcore.xlat10.write_n)=0 v(xcore.xlat10.slave_n)=0
.nodeset v(xcore.xlat11.master)={vdd} v(xcore.xlat11.write)={vdd} v(xcore.xlat11.slave)={vdd}
+ v(xcore.xlat11.master_n)=0 v(xcore.xlat11.write_n)=0 v(xcore.xlat11.slave_n)=0
.nodeset v(xcore.xlat12.master)={vdd} v(xcore.xlat12.write)={vdd} v(xcore.xlat12.slave)={vdd}
+ v(xcore.xlat12.master_n)=0 v(xcore.xlat12.write_n)=0 v(xcore.xlat12.slave_n)=0
.nodeset v(xcore.xlat13.master)={vdd} v(xcore.xlat13.write)={vdd} v(xcore.xlat13.slave)={vdd}
+ v(xcore.xlat13.master_n)=0 v(xcore.xlat13.write_n)=0 v(xcore.xlat13.slave_n)=0
.nodeset v(xcore.xlat14.master)={vdd} v(xcore.xlat14.write)={vdd} v(xcore.xlat14.slave)={vdd}
+ v(xcore.xlat14.master_n)=0 v(xcore.xlat14.write_n)=0 v(xcore.xlat14.slave_n)=0
.nodeset v(xcore.xlat15.master)={vdd} v(xcore.xlat15.write)={vdd} v(xcore.xlat15.slave)={vdd}
+ v(xcore.xlat15.master_n)=0 v(xcore.xlat15.write_n)=0 v(xcore.xlat15.slave_n)=0
.nodeset v(xcore.xlat16.master)=0 v(xcore.xlat16.write)=0 v(xcore.xlat16.slave)=0
+ v(xcore.xlat16.master_n)={vdd} v(xcore.xlat16.write_n)={vdd} v(xcore.xlat16.slave_n)={vdd}
.nodeset v(xcore.xlat17.master)=0 v(xcore.xlat17.write)=0 v(xcore.xlat17.slave)=0
+ v(xcore.xlat17.master_n)={vdd} v(xcore.xlat17.write_n)={vdd} v(xcore.xlat17.slave_n)={vdd}
.nodeset v(xcore.xlat18.master)=0 v(xcore.xlat18.write)=0 v(xcore.xlat18.slave)=0
+ v(xcore.xlat18.master_n)={vdd} v(xcore.xlat18.write_n)={vdd} v(xcore.xlat18.slave_n)={vdd}
.nodeset v(xcore.xlat19.master)=0 v(xcore.xlat19.write)=0 v(xcore.xlat19.slave)=0
+ v(xcore.xlat19.master_n)={vdd} v(xcore.xlat19.write_n)={vdd} v(xcore.xlat19.slave_n)={vdd}
.nodeset v(xcore.xlat20.master)=0 v(xcore.xlat20.write)=0 v(xcore.xlat20.slave)=0
+ v(xcore.xlat20.master_n)={vdd} v(xcore.xlat20.write_n)={vdd} v(xcore.xlat20.slave_n)={vdd}
.nodeset v(xcore.xlat21.master)=0 v(xcore.xlat21.write)=0 v(xcore.xlat21.slave)=0
+ v(xcore.xlat21.master_n)={vdd} v(xcore.xlat21.write_n)={vdd} v(xcore.xlat21.slave_n)={vdd}
.nodeset v(xcore.xlat22.master)=0 v(xcore.xlat22.write)=0 v(xcore.xlat22.slave)=0
+ v(xcore.xlat22.master_n)={vdd} v(xcore.xlat22.write_n)={vdd} v(xcore.xlat22.slave_n)={vdd}
.nodeset v(xcore.xlat23.master)=0 v(xcore.xlat23.write)=0 v(xcore.xlat23.slave)=0
+ v(xcore.xlat23.master_n)={vdd} v(xcore.xlat23.write_n)={vdd} v(xcore.xlat23.slave_n)={vdd}
.nodeset v(xcore.xlat24.master)=0 v(xcore.xlat24.write)=0 v(xcore.xlat24.slave)=0
+ v(xcore.xlat24.master_n)={vdd} v(xcore.xlat24.write_n)={vdd} v(xcore.xlat24.slave_n)={vdd}
.nodeset v(xcore.xlat25.master)=0 v(xcore.xlat25.write)=0 v(xcore.xlat25.slave)=0
+ v(xcore.xlat25.master_n)={vdd} v(xcore.xlat25.write_n)={vdd} v(xcore.xlat25.slave_n)={vdd}
.nodeset v(xcore.xlat26.master)=0 v(xcore.xlat26.write)=0 v(xcore.xlat26.slave)=0
+ v(xcore.xlat26.master_n)={vdd} v(xcore.xlat26.write_n)={vdd} v(xcore.xlat26.slave_n)={vdd}
.nodeset v(xcore.xlat27.master)=0 v(xcore.xlat27.write)=0 v(xcore.xlat27.slave)=0
+ v(xcore.xlat27.master_n)={vdd} v(xcore.xlat27.write_n)={vdd} v(xcore.xlat27.slave_n)={vdd}
.nodeset v(xcore.xlat28.master)=0 v(xcore.xlat28.write)=0 v(xcore.xlat28.slave)=0
+ v(xcore.xlat28.master_n)={vdd} v(xcore.xlat28.write_n)={vdd} v(xcore.xlat28.slave_n)={vdd}
.nodeset v(xcore.xlat29.master)=0 v(xcore.xlat29.write)=0 v(xcore.xlat29.slave)=0
+ v(xcore.xlat29.master_n)={vdd} v(xcore.xlat29.write_n)={vdd} v(xcore.xlat29.slave_n)={vdd}
.nodeset v(xcore.xlat30.master)=0 v(xcore.xlat30.write)=0 v(xcore.xlat30.slave)=0
+ v(xcore.xlat30.master_n)={vdd} v(xcore.xlat30.write_n)={vdd} v(xcore.xlat30.slave_n)={vdd}
.nodeset v(xcore.xlat31.master)=0 v(xcore.xlat31.write)=0 v(xcore.xlat31.slave)=0
+ v(xcore.xlat31.master_n)={vdd} v(xcore.xlat31.write_n)={vdd} v(xcore.xlat31.slave_n)={vdd}
.nodeset v(xcore.xlatda6.master)={vdd} v(xcore.xlatda6.write)={vdd} v(xcore.xlatda6.slave)={vdd}
+ v(xcore.xlatda6.master_n)=0 v(xcore.xlatda6.write_n)=0 v(xcore.xlatda6.slave_n)=0
.nodeset v(xcore.xlatda5.master)=0 v(xcore.xlatda5.write)=0 v(xcore.xlatda5.slave)=0
+ v(xcore.xlatda5.master_n)={vdd} v(xcore.xlatda5.write_n)={vdd} v(xcore.xlatda5.slave_n)={vdd}
.nodeset v(xcore.xlatda4.master)=0 v(xcore.xlatda4.write)=0 v(xcore.xlatda4.slave)=0
+ v(xcore.xlatda4.master_n)={vdd} v(xcore.xlatda4.write_n)={vdd} v(xcore.xlatda4.slave_n)={vdd}
.nodeset v(xcore.xlatda3.master)=0 v(xcore.xlatda3.write)=0 v(xcore.xlatda3.slave)=0
+ v(xcore.xlatda3.master_n)={vdd} v(xcore.xlatda3.write_n)={vdd} v(xcore.xlatda3.slave_n)={vdd}
.nodeset v(xcore.xlatda2.master)=0 v(xcore.xlatda2.write)=0 v(xcore.xlatda2.slave)=0
+ v(xcore.xlatda2.master_n)={vdd} v(xcore.xlatda2.write_n)={vdd} v(xcore.xlatda2.slave_n)={vdd}
.nodeset v(xcore.xlatda1.master)=0 v(xcore.xlatda1.write)=0 v(xcore.xlatda1.slave)=0
+ v(xcore.xlatda1.master_n)={vdd} v(xcore.xlatda1.write_n)={vdd} v(xcore.xlatda1.slave_n)={vdd}
.nodeset v(xcore.xlatda0.master)=0 v(xcore.xlatda0.write)=0 v(xcore.xlatda0.slave)=0
+ v(xcore.xlatda0.master_n)={vdd} v(xcore.xlatda0.write_n)={vdd} v(xcore.xlatda0.slave_n)={vdd}
.nodeset v(xcore.xlatdb6.master)=0 v(xcore.xlatdb6.write)=0 v(xcore.xlatdb6.slave)=0
+ v(xcore.xlatdb6.master_n)={vdd} v(xcore.xlatdb6.write_n)={vdd} v(xcore.xlatdb6.slave_n)={vdd}
.nodeset v(xcore.xlatdb5.master)={vdd} v(xcore.xlatdb5.write)={vdd} v(xcore.xlatdb5.slave)={vdd}
+ v(xcore.xlatdb5.master_n)=0 v(xcore.xlatdb5.write_n)=0 v(xcore.xlatdb5.slave_n)=0
.nodeset v(xcore.xlatdb4.master)={vdd} v(xcore.xlatdb4.write)={vdd} v(xcore.xlatdb4.slave)={vdd}
+ v(xcore.xlatdb4.master_n)=0 v(xcore.xlatdb4.write_n)=0 v(xcore.xlatdb4.slave_n)=0
.nodeset v(xcore.xlatdb3.master)={vdd} v(xcore.xlatdb3.write)={vdd} v(xcore.xlatdb3.slave)={vdd}
+ v(xcore.xlatdb3.master_n)=0 v(xcore.xlatdb3.write_n)=0 v(xcore.xlatdb3.slave_n)=0
.nodeset v(xcore.xlatdb2.master)={vdd} v(xcore.xlatdb2.write)={vdd} v(xcore.xlatdb2.slave)={vdd}
+ v(xcore.xlatdb2.master_n)=0 v(xcore.xlatdb2.write_n)=0 v(xcore.xlatdb2.slave_n)=0
.nodeset v(xcore.xlatdb1.master)={vdd} v(xcore.xlatdb1.write)={vdd} v(xcore.xlatdb1.slave)={vdd}
+ v(xcore.xlatdb1.master_n)=0 v(xcore.xlatdb1.write_n)=0 v(xcore.xlatdb1.slave_n)=0
.nodeset v(xcore.xlatdb0.master)={vdd} v(xcore.xlatdb0.write)={vdd} v(xcore.xlatdb0.slave)={vdd}
+ v(xcore.xlatdb0.master_n)=0 v(xcore.xlatdb0.write_n)=0 v(xcore.xlatdb0.slave_n)=0

.control
op

* check the latch states: mid code gives no differential current
let mid_current_ua = (v(outp) - v(outn))/100*1e6
print mid_current_ua

* stop when the latch states did not take, since the noise would then belong to another code
if abs(mid_current_ua) > 1
  echo "error: mid-code current $&mid_current_ua uA exceeds 1 uA, so the latch states did not take"
  quit 1
end

noise v(outp,outn) iref dec 10 20 20k 1
setplot noise2

* integrate the differential output current, 20 Hz to 20 kHz
let noise_na = onoise_total/100*1e9
let sink_flicker_na = onoise_total.m.xcore.xunit0.xmn.msky130_fd_pr__nfet_01v8.1overf/100*1e9
let source_flicker_na = onoise_total.m.xcore.xunit0.xmp.msky130_fd_pr__pfet_01v8.1overf/100*1e9
print noise_na sink_flicker_na source_flicker_na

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
