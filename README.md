# Murdac

Murdac is the audio current-steering DAC of an AM/FM radio SoC, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A 33-level thermometer main DAC, clocked at 6.25 MHz (128 times oversampled), is paired with a differentiating correction DAC (DIFF-DAC). The DIFF-DAC converts the integrated error of the noise shaper and undoes the integration, so the shaper's out-of-band noise (OBN) cancels at the outputs. The unit current is 8 uA, which gives a differential full scale of +-512 uA, and each output drives 100 Ohm to half supply. The design carries the published 180 nm dual-path DAC (its Figures 1 to 3) to SKY130.

```
 x -> noise shaper (model) -> main code m (0..32) -+
           | error e = y - x                         +-> murdac_select (SV) -> therm[31:0] -> 32 x (latch, driver, murdac_unit) --+
           +-> sum e -> 7-bit quantizer -> D -------+                       -> diffa/diffb[6:0] -> 14 x (latch, driver, murdac_diff_switch)
                                                                                                    murdac_diff_array ---------+
 iref -> murdac_bias -> vbp, vbn, vbpc, vbnc -------------------------------------------------------------------------------------------+
 clk (6.25 MHz) -> kit clock buffers -> 46 retiming latches                              outp/outn -> 100 Ohm each to VDDA/2
```

## Results

The DIFF-DAC element pair, `murdac_diff_array`, is drawn and extracted. Every other block is simulated from its schematic, with junction areas and estimated wire loads, in ngspice 45 with the kit's models. The Netlist column says which: "extracted array" means the schematic of every block with the extracted netlist of the drawn array (capacitance only), "schematic" means that the bench holds no array, and "model" means the real-number model with its weights and noise from block runs on the schematic blocks and the extracted array. The Run column names the command. Every figure is from 2026-12-22. Those marked sim were run with the cascoded cells, bench by bench, each with its own run folder (`build/runs/BENCH_CORNER`); the logic, flow and array figures are from the sign-off runs before the cascodes, which do not bear on those blocks:

- signoff: `signoff run signoff/murdac.toml`
- array: `signoff run signoff/murdac_diff_array.toml`
- sim: `signoff sim --out build/runs/BENCH_CORNER signoff/murdac.toml BENCH --corner CORNER` (`make headroom`, `make switching`, `make startup`, `make noise`; the model bench with `--samples 3`)
- mc: `make mc`, the mismatch bench with 10 fixed seeds at tt

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| Error after gain and offset fit, `error_lsb` (main LSB) | 0.25 at tt, 0.5 at every corner | 0.0028 | 0.0030 | 0.0029 | extracted array | sim |
| Settling at T/2, `settle_lsb` (main LSB) | 0.5 | 0.0026 | 0.0006 | 0.0021 | extracted array | sim |
| Total power over the record, `power_mw` (mW) | 1.4 at tt | 0.648 | 0.575 | 0.783 | extracted array | sim |
| Fitted gain | | 0.9994 | 0.9982 | 1.0007 | extracted array | sim |
| Full-scale current before the fit, `fullscale_ua` (uA) | | 511.7 | 511.1 | 512.3 | extracted array | sim |
| Charge missing per edge over the output level, `glitch_ns` (ns) | aim 0.05 | 0.066 | 0.051 | 0.075 | extracted array | sim |
| Rms of what the glitch fit leaves, `glitch_resid_fc` (fC) | | 3.96 | 4.66 | 5.20 | extracted array | sim |
| Output dip after an edge above 300 uA, median and worst, `dip_pct`, `dip_worst_pct` (%) | aim 10 | 29.7, 38.0 | 16.3, 21.3 | 36.4, 46.1 | extracted array | sim |
| Switching instant after the clock's falling edge, `switch_delay_ns` (ns) | | 0.93 | 1.43 | 0.72 | extracted array | sim |
| Output noise 20 Hz to 20 kHz at mid code, `noise_na` (nA rms, a .noise estimate for a clocked circuit) | 1.9 | 1.45 | 1.31 | 1.60 | extracted array | sim |
| A-weighted output noise at mid code, `noise_a_na` (nA rms, a .noise estimate for a clocked circuit) | | 1.11 | 1.01 | 1.22 | extracted array | sim |
| A-weighted dynamic range against a 512 uA peak sine, `dr_a_db` (dB(A), a .noise estimate) | | 110.3 | 111.1 | 109.4 | extracted array | sim |
| Flicker noise of one unit sink, one unit source (nA rms) | | 0.134, 0.134 | 0.125, 0.116 | 0.148, 0.151 | extracted array | sim |
| Unit current sigma over mean, `unit_sigma_pct` (%, mean of 10 fixed seeds at tt) | 0.5 | 0.191 | | | schematic units | mc |
| Main DAC INL and DNL after an endpoint fit, `inl_lsb`, `dnl_lsb` (main LSB, worst of 10 fixed seeds at tt) | | 0.0182, 0.0055 | | | schematic units | mc |
| DIFF-DAC MSB over its six LSBs and dummy, `msb_ratio`, both elements and polarities | 0.99 to 1.01 | 1.0000 | 1.0000 | 1.0000 | extracted array | array |
| vbp, vbn (V) | | 0.632, 0.999 | 0.297, 1.114 | 0.956, 0.887 | schematic | sim headroom |
| Cascode gates vbpc, vbnc (V) | | 0.824, 1.259 | 0.398, 1.304 | 1.234, 1.187 | schematic | sim headroom |
| Least saturation margin of the unit's four current devices at full-scale output, `margin_v` (V) | | 0.159 | 0.108 | 0.174 | schematic | sim headroom |
| Current into the iref pin, `iref_ua` (uA) | | 8.000 | 8.000 | 8.000 | schematic | sim headroom |
| Unit source current against iref, `unit_p_err_pct` (%) | | -0.038 | -0.113 | +0.059 | schematic | sim headroom |
| Unit sink current against iref, `unit_n_err_pct` (%) | | -0.062 | -0.240 | +0.088 | schematic | sim headroom |
| Unit current after a supply ramp, `startup_ua` (uA) | | 7.995 | 7.981 | 8.005 | schematic | sim startup |
| Combined OBN, 20 kHz to 3.125 MHz, -60 dBFS tone, `obn_dbfs` (dBFS, worst of 3 seeds) | -55 (stretch -60) | -62.85 | -62.31 | -63.15 | model | sim |
| OBN of the main path alone, `obn_main_dbfs` (dBFS, 3 seeds) | | -30.12 to -29.93 | -30.14 to -29.93 | -30.10 to -29.93 | model | sim |
| OBN reduction, `reduction_db` (dB, worst of 3 seeds) | at least 20 | 32.73 | 32.17 | 33.05 | model | sim |
| Combined OBN with ideal weights and no noise, `obn_ideal_dbfs` (dBFS) | | -65.39 | -65.39 | -65.39 | model | sim |
| THD+N at -6 dBFS, 20 Hz to 20 kHz, `thdn_db` (dB, worst of 3 seeds) | stretch -80 | -69.69 | -69.55 | -69.69 | model | sim |
| Clipped correction codes in 65,536 samples, -60 and -6 dBFS | | 146, 3 | 146, 3 | 146, 3 | model | signoff |
| Model against the transistors, worst sample with no fit, `agree_lsb` (main LSB) | 0.25 at tt | 0.0030 | | | extracted array and model | sim |
| Model against the transistors, rms of the edge charges' difference, `agree_edge_fc` (fC) | | 3.59 | | | extracted array and model | sim |
| Logic outputs that differ from the model's reference, `mismatches` | 0 | 0 | | | RTL in Icarus | signoff |
| Unknown outputs after reset, `unknown_outputs` | 0 | 0 | | | RTL in Icarus | signoff |
| Routing DRC and antenna violations, `violations` | 0 | 0 | | | routed logic | signoff |
| Worst setup and hold slack at the slow and fast corners, 5 % derate (ns) | 0, 0 | 75.89, 0.2044 | | | routed logic | signoff |
| Logic power at 6.25 MHz, `logic_power_uw` (uW, typical Liberty) | | 44.5 | | | routed logic | signoff |

The A-weighted rows and the INL and DNL rows were run on 2026-12-22 with the reference that delivers 8 uA into the iref pin. The same noise runs gave `noise_na` of 1.46, 1.33 and 1.62 nA. The noise bench weights its own density with the IEC 61672 A curve (0 dB at 1 kHz) and integrates it over log frequency from 20 Hz to 20 kHz. A flat density of known level checks the weighting in `tests/test_bench_figures.py`. The mismatch bench turns the 32 units on in the fixed-mode thermometer order of `murdac_select` (unit k at code k + 1), with on units feeding outp and off units outn, and reports the worst INL of the 33 levels and the worst DNL of the 32 steps after an endpoint fit.

The dac bench plays the model's 100-code record (a 62.5 kHz sine at -0.4 dBFS from reset). The record reaches m = 0 and m = 32, and its largest step of the correction code D is 58. The benches' reference delivers exactly 8 uA into the iref pin, with no shunt, and the headroom bench compares each unit with the current that it measures at the pin. `signoff run signoff/murdac.toml` and `signoff run signoff/murdac_diff_array.toml` both end SIGNOFF PASS. The THD+N stretch row and the three `quad_loss` stretch rows of the project's own (aims of 0.001 ns) are missed, and the glitch and dip aims are not met. `signoff/pending` lists them, and none gates the run.

`glitch_ns` fits the charge missing at each of the 100 switching edges, against an ideal step at the switching instant, as a time times the mean output level across the edge, and `glitch_resid_fc` is the rms of what the fit leaves. The aim is 0.05 ns. With the cascoded quads the extracted array gives 0.066, 0.051 and 0.075 ns at tt, ss_cold and ff_hot (`signoff sim --out build/runs/dac_CORNER signoff/murdac.toml dac --corner CORNER`, 2026-12-22), against 0.261, 0.239 and 0.276 ns before them. The aim is not met, and `signoff/pending` lists it. What is left is mostly the gate overlap, which every DIFF-DAC quad pays at every edge (Cascodes and switched nodes, below).

`dip_pct` is the deepest fall of the differential output toward zero after a switching edge, as a percentage of the level that it settles to. It is read at every edge whose settled levels before and after both lie beyond 300 uA with one sign, and it is counted from the lower of the two levels, so a plain step is no dip. `dip_pct` is the median over those edges and `dip_worst_pct` the largest. The aim is 10 %, and the figures are in the table of the next section.

### CPU time

| Run | CPU time |
|---|---|
| `signoff sim signoff/murdac.toml dac --corner tt`, extracted array | 12.5 min (751 s) |
| `signoff sim signoff/murdac.toml dac --corner ss_cold`, extracted array | 14.1 min (844 s) |
| `signoff sim signoff/murdac.toml dac --corner ff_hot`, extracted array | 12.6 min (759 s) |
| `signoff sim signoff/murdac.toml agree --corner tt` (block runs, the transient, the model), with the edge terms (2026-12-22) | 12.9 min (772 s) |
| `signoff sim signoff/murdac.toml model --corner tt`, one sample, with the bias and switching runs (2026-12-22) | 72 to 73 s |
| `signoff sim signoff/murdac.toml noise --corner CORNER`, extracted array | 1.1 to 3.1 min (67 to 190 s) |
| `make mc`, 10 samples | 37 s (15 s of wall time) |
| `make mc SAMPLES=100 JOBS=2` | 4.5 min (272 s), 2.3 min of wall time on two cores |
| `signoff sim signoff/murdac.toml flow --corner tt` | 1.8 min (109 s user) on two cores, 92 s of wall time |
| `signoff run signoff/murdac_diff_array.toml` (DRC, LVS, extraction, array bench, layout fault) | about 20 s |
| `signoff run signoff/murdac.toml`, whole, with its three faults, cascoded cells | spec 23.0 min and faults 13.4 min of wall time on 8 cores (2026-12-22) |
| `.ci/run`, whole, on a clean clone, cascoded cells | 140.9 min of CPU (user and system), 38.0 min of wall time on 8 cores (2026-12-22); an earlier run of the same design with the quad rows judged took 33.8 min |

The dac transient holds 3,347 MOS device instances with the extracted array (its 136 ring dummies included, and each main source and sink counted once, with m = 64) and runs on one thread with KLU. The budget is 15 minutes a corner. The three corners ran side by side on this machine's 8 cores on 2026-12-21, and the user CPU time of each is given. The whole CI run is over its 35-minute aim. Its CPU time grew from 95 to 141 min. The model bench now runs the switching deck for each of its nine seeds and corners, and again under the MSB fault at every corner, and the switching bench holds two extracted arrays; how the growth splits between them was not measured.

## Getting started

You need the tools of this machine's image on PATH: ngspice 45, Icarus Verilog 13, Magic 8.3 (for the array's layout), Netgen and KLayout (which signoff runs for LVS and DRC), OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`, for the logic's flow), Python 3 with NumPy, GNU make, and `signoff`, the project's sign-off command. The plots in `doc/` are drawn with matplotlib, which only the plotting targets import. The SKY130 kit must be under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

Build the model's record and the bench's logic, then run the whole DAC at the typical corner:

```
make all
make typ
```

Run the project's tests (CI runs exactly this command):

```
make test
```

| Target | What it runs |
|---|---|
| `make typ` | the whole DAC on the 100-code record at tt |
| `make corners` | the same bench at tt, ss_cold and ff_hot |
| `make mc` | the fixed-seed unit mismatch run with INL and DNL (10 seeds at tt; `make mc SAMPLES=100 JOBS=2` for the long run) |
| `make noise`, `make headroom`, `make switching`, `make startup` | the noise, headroom, switching and bias start-up benches at every corner |
| `make quad-mismatch` | the once-off 100-seed threshold spread of the quad's switch pairs at ss_cold |
| `make signoff` | `signoff run signoff/murdac.toml`, the whole configuration |
| `make gds` | draws the DIFF-DAC array, `build/layout/murdac_diff_array.gds`, with Magic |
| `make layout` | draws the array, runs `signoff run signoff/murdac_diff_array.toml` (DRC, LVS, extraction, `msb_ratio` at every corner, the missing-contact fault), then the dac bench at tt on the extracted array |
| `make layout-png` | redraws `doc/murdac_diff_array.png` from the built GDS |
| `make crossings` | the short benches at the four crossing corners of `crossings/crossings.toml` |
| `make crossing-dac CORNER=NAME` | the dac bench at one crossing corner |
| `make tied-bit` | the dac bench at ss_cold on a copy with unit 31's bit tied off, which must fail `error_every_corner` |
| `make ntf` | regenerates `model/murdac_ntf.svh` (needs pydsm) |
| `make model` | the model bench at every corner with its three seeds |
| `make obn` | the model bench at tt, then `doc/obn_spectrum.png` and `doc/inband_spectrum.png` |
| `make agree`, `make agree-png` | the agreement bench at tt, then `doc/agree_record.png` from its record |
| `make logic`, `make flow` | the logic bench and reset test in Icarus; the logic through the stock OpenROAD flow with its timing and power |
| `make noise-png` | the noise bench at tt, then `doc/noise_density.png` |
| `make datasheet` | writes `doc/datasheet.md` from the last `signoff run` of both configurations, running them first if their tables are missing (about 25 minutes) |

## Ports of murdac_core

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V, every analog block, latch, driver and the clock buffer |
| iref | input | 8 uA reference current, sunk into the bias block |
| clk | input | 6.25 MHz DAC clock |
| therm31 ... therm0 | input | thermometer code, 1.8 V CMOS from murdac_select |
| diffa6 ... diffa0, diffb6 ... diffb0 | input | DIFF-DAC element codes from murdac_select |
| outp, outn | output | current outputs; the DIFF-DAC is wired crossed, so its output subtracts |

The differential output is i_d = i(outp) - i(outn), positive into the load. The ideal output of sample n is 32 uA (m[n] - 16) - 0.5 uA (D[n] - D[n-1]).

## Timing

murdac_select registers its outputs at the rising clock edge. Every retiming latch captures at the falling edge, so main and DIFF-DAC outputs switch together, 1.0 to 1.8 ns after it (`switch_delay_ns`). A sample is read 1 ns before the next rising edge. `error_lsb` is the worst difference between that sample and the ideal output after one least-squares gain and offset over the 100 samples, and `settle_lsb` the worst difference between that sample and the same output 1 ns before the next falling edge, both in main LSB (32 uA). `power_mw` is the mean of VDDA times its current, which includes the reference, between the first and the last code.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `murdac_core`, written by `scripts/core_netlist.py` |
| `rtl/` | `murdac_select`, the element-selection logic |
| `model/` | the real-number model: noise shaper, weighted DAC, reference functions of the selection, the record writer and the code player; `murdac_ntf.svh` is written by `scripts/ntf_synth.py` |
| `benches/` | ngspice testbenches, the code player that the dac bench runs in Icarus, and the logic benches |
| `tools/` | the dac bench's post step, the model, agreement and spectrum code, and the flow's report reader |
| `flow/` | the OpenROAD flow configuration, constraints and timing scripts of `murdac_select` |
| `scripts/` | generators of the core netlist, the NTF, the datasheet and the plots in `doc/` |
| `layout/` | the Magic script that draws the DIFF-DAC array; `scripts/layout_png.py` draws its picture in `doc/` |
| `crossings/` | the configuration of the once-off crossing corners, kept out of `signoff/` so that CI does not run it |
| `tests/` | unit tests, their inputs under `tests/cases/`, planted faults under `tests/faults/` |
| `signoff/` | the sign-off configurations of the DAC and of the drawn array, their locked limits and the pending list |
| `doc/` | the datasheet (written by `make datasheet` from `doc/datasheet.md.in`), its plots, the design review table and the design notes |

The NTF coefficients come from pydsm's `synthesizeNTF(3, 128, 1, 1.5, 0)`, a Python port of the Schreier delta-sigma toolbox.
