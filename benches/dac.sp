Murdac whole DAC on the 100-code record

.include ../cells/murdac_core.spice

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 {vdd/2}
iref vdda iref 8u

* clock and reset
* The clock rises at 80 ns and every 160 ns after. Reset spans two rising edges,
* because the code player only shows its reset state after its first input event.
vclk clks 0 pulse(0 {vddd} 80n 0.3n 0.3n 79.7n 160n)
rclk clks clk 500
vrst rst_s 0 pwl(0 0 300n 0 300.3n {vddd})
rrst rst_s rst_n 500

* selection logic and code player, in Icarus
abridge_in [clk rst_n] [clk_d rst_n_d] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
astimulus [clk_d rst_n_d] [ therm31_d therm30_d therm29_d therm28_d therm27_d
+ therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d
+ therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d
+ therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d
+ therm4_d therm3_d therm2_d therm1_d therm0_d diffa6_d diffa5_d diffa4_d
+ diffa3_d diffa2_d diffa1_d diffa0_d diffb6_d diffb5_d diffb4_d diffb3_d
+ diffb2_d diffb1_d diffb0_d ] stimulus
.model stimulus d_cosim(simulation="ivlng" sim_args=["$ROOT/build/dac_stimulus.vvp"] delay=1p)

* logic outputs, as 1.8 V CMOS drivers with 1 kOhm of output resistance
abridge_out [ therm31_d therm30_d therm29_d therm28_d therm27_d therm26_d
+ therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d
+ therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d
+ therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d
+ therm3_d therm2_d therm1_d therm0_d diffa6_d diffa5_d diffa4_d diffa3_d
+ diffa2_d diffa1_d diffa0_d diffb6_d diffb5_d diffb4_d diffb3_d diffb2_d
+ diffb1_d diffb0_d ] [ therm31_s therm30_s therm29_s therm28_s therm27_s
+ therm26_s therm25_s therm24_s therm23_s therm22_s therm21_s therm20_s
+ therm19_s therm18_s therm17_s therm16_s therm15_s therm14_s therm13_s
+ therm12_s therm11_s therm10_s therm9_s therm8_s therm7_s therm6_s therm5_s
+ therm4_s therm3_s therm2_s therm1_s therm0_s diffa6_s diffa5_s diffa4_s
+ diffa3_s diffa2_s diffa1_s diffa0_s diffb6_s diffb5_s diffb4_s diffb3_s
+ diffb2_s diffb1_s diffb0_s ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=0.3n t_fall=0.3n)
rdtherm31 therm31_s therm31 1k
rdtherm30 therm30_s therm30 1k
rdtherm29 therm29_s therm29 1k
rdtherm28 therm28_s therm28 1k
rdtherm27 therm27_s therm27 1k
rdtherm26 therm26_s therm26 1k
rdtherm25 therm25_s therm25 1k
rdtherm24 therm24_s therm24 1k
rdtherm23 therm23_s therm23 1k
rdtherm22 therm22_s therm22 1k
rdtherm21 therm21_s therm21 1k
rdtherm20 therm20_s therm20 1k
rdtherm19 therm19_s therm19 1k
rdtherm18 therm18_s therm18 1k
rdtherm17 therm17_s therm17 1k
rdtherm16 therm16_s therm16 1k
rdtherm15 therm15_s therm15 1k
rdtherm14 therm14_s therm14 1k
rdtherm13 therm13_s therm13 1k
rdtherm12 therm12_s therm12 1k
rdtherm11 therm11_s therm11 1k
rdtherm10 therm10_s therm10 1k
rdtherm9 therm9_s therm9 1k
rdtherm8 therm8_s therm8 1k
rdtherm7 therm7_s therm7 1k
rdtherm6 therm6_s therm6 1k
rdtherm5 therm5_s therm5 1k
rdtherm4 therm4_s therm4 1k
rdtherm3 therm3_s therm3 1k
rdtherm2 therm2_s therm2 1k
rdtherm1 therm1_s therm1 1k
rdtherm0 therm0_s therm0 1k
rddiffa6 diffa6_s diffa6 1k
rddiffa5 diffa5_s diffa5 1k
rddiffa4 diffa4_s diffa4 1k
rddiffa3 diffa3_s diffa3 1k
rddiffa2 diffa2_s diffa2 1k
rddiffa1 diffa1_s diffa1 1k
rddiffa0 diffa0_s diffa0 1k
rddiffb6 diffb6_s diffb6 1k
rddiffb5 diffb5_s diffb5 1k
rddiffb4 diffb4_s diffb4 1k
rddiffb3 diffb3_s diffb3 1k
rddiffb2 diffb2_s diffb2 1k
rddiffb1 diffb1_s diffb1 1k
rddiffb0 diffb0_s diffb0 1k

* dut
xcore vdda 0 iref 0 clk therm31 therm30 therm29 therm28 therm27 therm26 therm25
+ therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6
+ therm5 therm4 therm3 therm2 therm1 therm0 diffa6 diffa5 diffa4 diffa3 diffa2
+ diffa1 diffa0 diffb6 diffb5 diffb4 diffb3 diffb2 diffb1 diffb0 outp outn
+ murdac_core

* loads, 100 Ohm to mid supply, sensed
vip outp lp 0
rlp lp mid 100
vin outn ln 0
rln ln mid 100

* Use KLU, which is faster on this many devices. Give the step ceiling, because
* ngspice otherwise caps every step at the print step.
.options klu

.control
save v(clk) v(rst_n) i(vip) i(vin) v(vdda) i(vvdda) v(therm15) v(xcore.vbp)
tran 1n 16.5u 0 10n

* stop if the code player never left its power-up state
meas tran therm_reset find v(therm15) at=250n
if therm_reset < 0.8
  echo "error: the code player gave no reset state; check build/dac_stimulus.vvp and build/record.txt"
  quit 1
end

* hand the waveform to the post step
let clk = v(clk)
let rst_n = v(rst_n)
let i_outp = i(vip)
let i_outn = i(vin)
let v_vdda = v(vdda)
let i_vdda = -i(vvdda)
set wr_singlescale
set wr_vecnames
wrdata dac_wave.txt clk rst_n i_outp i_outn v_vdda i_vdda

meas tran vbp_v avg v(xcore.vbp) from=400n to=16.4u
.endc

.end
