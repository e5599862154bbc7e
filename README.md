# Murdac

Murdac is the audio current-steering DAC of an AM/FM radio SoC, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A noise shaper drives a 33-level thermometer main DAC at 6.25 MHz (128 times oversampled). A differentiating correction DAC (DIFF-DAC) converts the shaper's integrated error and undoes the integration, so the shaper's out-of-band noise (OBN) cancels at the outputs. The main units are picked in one of three modes: fixed, rotate or data-weighted averaging (dwa). The unit current is 8 uA, the differential full scale +-512 uA, and each output drives 100 Ohm to half supply. The design carries the published 180 nm dual-path DAC (its Figures 1 to 3) to SKY130.

```
 x -> noise shaper (model) -> main code m (0..32) -+   mode[1:0]
           | error e = y - x                         +-> murdac_select (SV) -> therm[31:0] -> 32 x (latch, driver, murdac_unit_switch) --+
           +-> sum e -> 7-bit quantizer -> D -------+                       -> diffa/diffb[6:0] -> 14 x (latch, driver, murdac_unit_switch) |
                                                                  sources and sinks: murdac_unit_array (32 units), murdac_diff_array ---+
 iref, settle -> murdac_bias (four filtered lines) -> vbp, vbn, vbpc, vbnc ----------------------------------------------------------+
 clk (6.25 MHz) -> kit clock buffers -> 46 retiming latches                              outp/outn -> 100 Ohm each to VDDA/2
```

Run the DAC at the typical corner, then the project's tests (CI runs exactly this test command):

```
make all && make typ
make test
```

## Results

From the clean-clone CI run of 2026-12-23 at commit 5bca9a0 (`signoff run signoff/murdac.toml` and `signoff run signoff/murdac_diff_array.toml`, both SIGNOFF PASS, run folders `build/signoff/murdac` and `build/signoff/murdac_diff_array` of that clone). "Extracted array" means every block from its schematic with the drawn DIFF-DAC array's extracted netlist (capacitance only); "model" means the real-number model with weights, noise and edge terms from block runs on those netlists. A model figure is the worst of three fixed seeds.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Error after gain and offset fit, `error_lsb` (main LSB) | 0.25 at tt, 0.5 | 0.0035 | 0.0034 | 0.0033 | extracted array |
| Settling at T/2, `settle_lsb` (main LSB) | 0.5 | 0.0027 | 0.0005 | 0.0022 | extracted array |
| Power over the 100-code record, `power_mw` (mW) | 1.4 at tt | 0.648 | 0.576 | 0.783 | extracted array |
| Output noise at mid code, `noise_na` (nA rms, 20 Hz to 20 kHz, a .noise estimate) | 1.9 | 1.44 | 1.31 | 1.60 | extracted array |
| Unit sigma over mean, `unit_sigma_pct` (%, mean of 10 seeds) | 0.5 | 0.199 | | | schematic units |
| DIFF-DAC MSB over its LSBs, `msb_ratio` | 0.99 to 1.01 | 1.0000 | 1.0000 | 1.0000 | extracted array |
| Combined OBN at -60 dBFS, worst mode, `obn_dbfs` (dBFS) | -55 (stretch -60) | -59.54 | -59.34 | -59.68 | model |
| OBN reduction, worst mode, `reduction_db` (dB) | at least 20 | 29.44 | 29.22 | 29.59 | model |
| THD+N at -6 dBFS, rotate mode, `thdn_db` (dB) | stretch -80 | -91.37 | -93.23 | -89.85 | model |
| THD+N at -6 dBFS, fixed and dwa modes (dB) | | -68.07, -78.90 | -67.94, -81.78 | -68.16, -77.47 | model |
| Model against transistors, fixed, rotate, dwa, `agree_lsb` (main LSB) | 0.25 at tt | 0.0037, 0.0047, 0.0047 | | | extracted array and model |
| Bias noise common to the units at full scale, `bias_noise_fs_na` (nA, a .noise estimate) | 10, own row | 2.97 | 2.75 | 3.65 | schematic |
| Least saturation margin of the unit at full scale, `margin_v` (V) | 0.05, own row | 0.121 | 0.075 | 0.148 | schematic |
| Unit current after a supply ramp, `startup_ua` (uA) | 7.92 to 8.08, own row | 7.994 | 7.979 | 8.006 | schematic |
| Charge missing per edge over the output level, `glitch_ns` (ns) | aim 0.05 | 0.065 | 0.051 | 0.075 | extracted array |
| Loss per switching main quad, `quad_loss_main_ns` (ns) | stretch 0.001 | 0.0064 | 0.0038 | 0.0076 | extracted array |
| Logic against its reference in every mode, `mismatches` | 0 | 0 | | | RTL in Icarus |
| Worst setup and hold slack, slow and fast corners (ns) | 0, 0 | 75.83, 0.195 | | | routed logic |

Every row of the specification is met at every corner. The open items are in `signoff/pending`, which CI prints: the OBN stretch row, missed by seed 1 in the rotate and dwa modes (-59.34 to -59.75 dBFS) and met in the fixed mode; the quad loss stretch rows and the glitch and dip aims; and the drawn main array and the output stage, which are not built. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

The datasheet, `doc/datasheet.md`, gives every row and figure with its run, each mode's figures and which mode to use while receiving FM or AM. `doc/verification.md` keeps the records bench by bench, `doc/design_notes.rst` each design failure with its cause and fix, and `doc/design_review.rst` the review's findings with the run or test that covers each.

## Getting started

You need the tools of this machine's image on PATH: ngspice 45, Icarus Verilog 13, Magic 8.3 (for the array's layout), Netgen and KLayout (which signoff runs for LVS and DRC), OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`, for the logic's flow), Python 3 with NumPy, GNU make and patch, and `signoff`, the project's sign-off command. The plots in `doc/` are drawn with matplotlib, which only the plotting targets import. The SKY130 kit must be under `$PDK_ROOT`. `make tools` says which of the simulators is missing.

| Target | What it runs |
|---|---|
| `make all` | the model's 100-code and 50-code records and the code players of the dac and agreement benches |
| `make typ`, `make corners` | the whole DAC on the 100-code record at tt, or at tt, ss_cold and ff_hot |
| `make test` | the project's unit tests |
| `make signoff` | `signoff run signoff/murdac.toml`, the whole configuration |
| `make mc` | the fixed-seed unit mismatch run with INL and DNL (10 seeds at tt; `make mc SAMPLES=100 JOBS=2` for the long run) |
| `make noise`, `make headroom`, `make switching`, `make startup`, `make bias-noise` | the noise, headroom, switching, start-up and bias noise benches at every corner |
| `make model` | the model bench at every corner with its three seeds |
| `make obn` | the model bench at tt, then the OBN, in-band and mode spectra in `doc/` |
| `make thdn-sweep` | THD+N from -60 to 0 dBFS in every mode at tt, then `doc/thdn_sweep.png` |
| `make overload` | the shaper alone at and beyond full scale, with an ideal DAC |
| `make agree`, `make agree-modes`, `make agree-png` | the model against the transistors at tt in the fixed mode, then in the rotate and dwa modes; `doc/agree_record.png` from the newest fixed-mode run |
| `make logic`, `make flow` | the logic bench and reset test in Icarus; the logic through the stock OpenROAD flow with its timing and power |
| `make gds`, `make layout`, `make layout-png` | draws both arrays with Magic, extracts the main array and merges its parallel devices; runs `signoff run` on both array configurations and the dac bench on the extractions; redraws `doc/murdac_diff_array.png` and `doc/murdac_unit_array.png` |
| `make crossings`, `make crossing-dac CORNER=NAME` | the short benches at the four crossing corners of `crossings/crossings.toml`; the dac bench at one of them |
| `make tied-bit` | the dac bench at ss_cold on a copy with unit 31's bit tied off, which must fail `error_every_corner` |
| `make quad-mismatch` | the once-off 100-seed threshold spread of the quad's switch pairs at ss_cold |
| `make noise-png` | the noise bench at tt, then `doc/noise_density.png` |
| `make ntf`, `make core-check` | regenerates `model/murdac_ntf.svh` (needs pydsm); checks that `cells/murdac_core.spice` is what its generator writes |
| `make datasheet` | writes `doc/datasheet.md` from the last `signoff run` of the three configurations, running each first if its tables are missing |

## Ports

`murdac_core`, the analog core:

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V, every analog block, latch, driver and the clock buffer |
| iref | input | 8 uA reference current, sunk into the bias block |
| settle | input | high shorts the four bias filters; hold it high for at least 1 ms (10 ms recommended) after vdda and iref are up, then low |
| clk | input | 6.25 MHz DAC clock |
| therm31 ... therm0 | input | thermometer code, 1.8 V CMOS from murdac_select |
| diffa6 ... diffa0, diffb6 ... diffb0 | input | DIFF-DAC element codes from murdac_select |
| outp, outn | output | current outputs; the DIFF-DAC is wired crossed, so its output subtracts |

`murdac_select`, the element-selection logic (`rtl/murdac_select.sv`), has the ports clk, rst_n, mode[1:0], main_code[5:0], diff_code[6:0], therm[31:0], diffa[6:0], diffb[6:0] and overrange. `mode` is sampled at each rising clock edge: 0 fixed (units 0 to m - 1), 1 rotate (m units from a pointer that steps by one each sample), 2 dwa (the pointer steps by m), 3 as 0. Reset puts the pointer at unit 0, and codes above 32 clamp and set `overrange`.

The differential output is i_d = i(outp) - i(outn), positive into the load. The ideal output of sample n is 32 uA (m[n] - 16) - 0.5 uA (D[n] - D[n-1]).

## Timing

murdac_select registers its outputs at the rising clock edge. Every retiming latch captures at the falling edge, so main and DIFF-DAC outputs switch together, 0.7 to 1.4 ns after it (`switch_delay_ns`). A sample is read 1 ns before the next rising edge. `error_lsb` is the worst difference between that sample and the ideal output after one least-squares gain and offset over the 100 samples, and `settle_lsb` the worst difference between that sample and the same output 1 ns before the next falling edge, both in main LSB (32 uA). `power_mw` is the mean of VDDA times its current, which includes the reference, between the first and the last code.

## Run cost

The clean-clone CI run of 2026-12-23 (`.ci/run` at commit 5bca9a0 with an empty HOME, in a clone beside this folder, on this machine's 8 cores) took 24.4 minutes of wall time (1,466 s) and 124.4 minutes of CPU, user and system of the script and its children (`times` at its end): 122.1 minutes of user and 2.2 of system time. The aims are 45 minutes and 160 minutes. `signoff run signoff/murdac.toml` spent 1,244 s of wall time on its rows and 10 s on its five faults, and the tests 195 s. The results table above is from the same run.

The CPU time of each bench below is the user and system time of its processes in that run, sampled every 3 s from `/proc` by their run folders. A process that ended within 3 s of its start can be missed, so the short benches are given as an upper bound.

| Bench, configuration `signoff/murdac.toml` unless named | tt | ss_cold | ff_hot |
|---|---|---|---|
| `dac`, 100-code transient (extracted array) | 14.4 min (863 s) | 16.2 min (969 s) | 14.7 min (882 s) |
| `agree`, block runs, the 100-code transient and the model | 14.6 min (875 s) | | |
| `agree_rotate`, `agree_dwa`, 50-code transients | 8.4 min (502 s), 8.2 min (492 s) | | |
| `model`, three seeds each (block runs with the switching deck, seven records) | 527 s (182, 172, 174) | 538 s (183, 186, 169) | 480 s (162, 159, 160) |
| `noise`, load run and `.noise` | 139 s | 121 s | 124 s |
| `switching` | 77 s | 90 s | 63 s |
| `flow`, the OpenROAD flow and its timing | 155 s | | |
| `mismatch`, 10 samples | 23 s | | |
| `logic`, `headroom`, `startup`, `bias_noise` | under 6 s each | under 6 s each | under 6 s each |
| Faults of `signoff/murdac.toml`: the three logic patches on `logic`, the stuck bypass on `bias_noise`, the shorted resistor on `headroom` | under 4 s each | | |
| `signoff run signoff/murdac_diff_array.toml`: DRC, LVS, extraction, `array` at three corners, and its two faults (missing contact on LVS, half MSB on `array` at three corners) | about 15 s in all, each fault under 10 s | | |
| `make test`, 297 tests, each simulator run of a test included | 195 s of wall time | | |

The dac transient holds the extracted array and runs on one thread with KLU. At 14.4 to 16.2 minutes a corner in this run, with the run's other benches side by side, it is over its budget of 15 minutes a corner at ss_cold. Run at tt with one other bench beside it, the same deck took 14.2 min (852 s), and 13.6 min (816 s) on the design before the bias filters (`signoff sim --out build/runs/dac_tt_now signoff/murdac.toml dac --corner tt` on each, side by side, 2026-12-23), so the filters cost the deck 4 %. The dac, agreement and model benches make up 102 of the 124 minutes. On a machine of two cores the same work would take about 62 minutes at the least.

An earlier clean-clone run of the same day (commit ee1769f, the same figures) took 28.6 minutes of wall time and 148.6 of CPU, the machine being busier; the first, before the half-MSB fault was moved to the array's bench, took 59.2 minutes and 176.9 (Planted faults in `doc/verification.md`).

Runs outside CI: `make tied-bit` took 907 s of CPU (dac bench at ss_cold, 2026-12-23), `make mc SAMPLES=100 JOBS=2` 4.5 min (272 s, 2026-12-22), and `make thdn-sweep` 575 and 554 s for its two seeds (2026-12-23).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `murdac_core`, written by `scripts/core_netlist.py` |
| `rtl/` | `murdac_select`, the element-selection logic |
| `model/` | the real-number model: noise shaper, weighted DAC, reference functions of the selection, the record writer and the code player; `murdac_ntf.svh` is written by `scripts/ntf_synth.py` |
| `benches/` | ngspice testbenches, the code player that the dac bench runs in Icarus, and the logic benches |
| `tools/` | the command benches (noise, model, agreement, THD+N sweep, the arrays' gradient reader), the dac bench's post step, the spectrum code and the flow's report reader |
| `flow/` | the OpenROAD flow configuration, constraints and timing scripts of `murdac_select` |
| `scripts/` | generators of the core and main-array netlists, the merged extraction of the main array, the NTF, the datasheet and the plots in `doc/` |
| `layout/` | the Magic scripts that draw the main and DIFF-DAC arrays, and their shared drawing procedures |
| `crossings/` | the configuration of the once-off crossing corners, kept out of `signoff/` so that CI does not run it |
| `tests/` | unit tests, their inputs under `tests/cases/`, planted faults under `tests/faults/` |
| `signoff/` | the sign-off configurations of the DAC and of the two drawn arrays, the locked limits and the pending list |
| `doc/` | the datasheet (written by `make datasheet` from `doc/datasheet.md.in`), its plots, the verification records, the design review and the design notes |

The NTF coefficients come from pydsm's `synthesizeNTF(3, 128, 1, 1.5, 0)`, a Python port of the Schreier delta-sigma toolbox.
