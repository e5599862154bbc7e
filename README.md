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

From the clean-clone CI run of 2026-12-23 at commit 3112ac7 (`signoff run` on `signoff/murdac.toml`, `signoff/murdac_diff_array.toml` and `signoff/murdac_unit_array.toml`, all SIGNOFF PASS, run folders `build/signoff/murdac`, `build/signoff/murdac_diff_array` and `build/signoff/murdac_unit_array` of that clone). "Extracted arrays" means the drawn main and DIFF-DAC arrays from their extracted netlists (capacitance only; the main array's with each unit's devices merged) and every other block from its schematic; "model" means the real-number model with weights, noise and edge terms from block runs on those netlists. A model figure is the worst of three fixed seeds.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Error after gain and offset fit, `error_lsb` (main LSB) | 0.25 at tt, 0.5 | 0.0036 | 0.0038 | 0.0036 | extracted arrays |
| Settling at T/2, `settle_lsb` (main LSB) | 0.5 | 0.0028 | 0.0006 | 0.0021 | extracted arrays |
| Power over the 100-code record, `power_mw` (mW) | 1.4 at tt | 0.648 | 0.576 | 0.783 | extracted arrays |
| Output noise at mid code, `noise_na` (nA rms, 20 Hz to 20 kHz, a .noise estimate) | 1.9 | 1.44 | 1.31 | 1.60 | extracted arrays |
| Unit sigma over mean, `unit_sigma_pct` (%, mean of 10 seeds) | 0.5 | 0.217 | | | extracted main array |
| DIFF-DAC MSB over its LSBs, `msb_ratio` | 0.99 to 1.01 | 1.0000 | 1.0000 | 1.0000 | extracted DIFF-DAC array |
| Combined OBN at -60 dBFS, worst mode, `obn_dbfs` (dBFS) | -55 (stretch -60) | -60.07 | -59.58 | -60.41 | model |
| OBN reduction, worst mode, `reduction_db` (dB) | at least 20 | 30.14 | 29.65 | 30.48 | model |
| THD+N at -6 dBFS, rotate mode, `thdn_db` (dB) | stretch -80 | -90.07 | -91.79 | -88.98 | model |
| THD+N at -6 dBFS, fixed and dwa modes (dB) | | -65.14, -74.83 | -64.98, -73.65 | -65.17, -73.95 | model |
| Model against transistors, fixed, rotate, dwa, `agree_lsb` (main LSB) | 0.25 at tt | 0.0036, 0.0052, 0.0052 | | | extracted arrays and model |
| Bias noise common to the units at full scale, `bias_noise_fs_na` (nA, a .noise estimate) | 10, own row | 3.01 | 2.80 | 3.80 | extracted main array |
| Least saturation margin of the unit at full scale, `margin_v` (V) | 0.05, own row | 0.121 | 0.075 | 0.148 | extracted main array |
| Unit current after a supply ramp, `startup_ua` (uA) | 7.92 to 8.08, own row | 7.994 | 7.979 | 8.006 | extracted main array |
| Main array's systematic unit spread, `unit_spread_pct` (%) | 0.1, own row | 2e-9 | 1e-9 | 2e-9 | extracted main array alone |
| Mean main unit over each DIFF-DAC MSB, `main_over_msb` | 0.995 to 1.005, own row | 0.9998 | 0.9998 | 0.9998 | both extracted arrays alone |
| Worst main unit's centroid offset, linear and radial gradient error (um, %, %) | 1, 0.02, 0.05, own rows | 0, 0, 0.0035 | | | drawn GDS |
| Charge missing per edge over the output level, `glitch_ns` (ns) | aim 0.05 | 0.067 | 0.054 | 0.077 | extracted arrays |
| Loss per switching main quad, `quad_loss_main_ns` (ns) | stretch 0.001 | 0.0104 | 0.0088 | 0.0117 | extracted arrays |
| Logic against its reference in every mode, `mismatches` | 0 | 0 | | | RTL in Icarus |
| Worst setup and hold slack, slow and fast corners (ns) | 0, 0 | 75.83, 0.195 | | | routed logic |

Every row of the specification is met at every corner. The open items are in `signoff/pending`, which CI prints: the OBN stretch row, missed at ss_cold by seed 2 in the rotate and dwa modes (-59.80 and -59.58 dBFS) and met in the fixed mode; the quad loss stretch rows, which the main array's drain wiring raised, and the glitch and dip aims; and the output stage, which is not built. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

The main array is 338.5 by 402.7 um (136,297 um2) and the DIFF-DAC array 152.0 by 100.9 um (15,395 um2). Both pass DRC (the kit's KLayout deck and Magic's full rules) and LVS in their own sign-off runs. Each unit's 64 P and 64 N devices are mirrored into the four quadrants of their array, so every unit's centroid is the centre. `doc/murdac_unit_array.png` shows the layout, and "Drawn main array" in `doc/verification.md` keeps its records, with the 100-seed mismatch run on the merged netlist (unit sigma 0.207 % against the schematic's 0.204 %, worst seed 0.270 %, worst INL 0.020 and DNL 0.008 main LSB).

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

murdac_select registers its outputs at the rising clock edge. Every retiming latch captures at the falling edge, so main and DIFF-DAC outputs switch together, from 0.791 ns after it at ff_hot to 1.515 ns at ss_cold (`switch_delay_ns`, 1.004 ns at tt, from the dac bench on the extracted arrays in the clean-clone sign-off run of 2026-12-23), and fast devices at -40 C switch earlier still. A sample is read 1 ns before the next rising edge. `error_lsb` is the worst difference between that sample and the ideal output after one least-squares gain and offset over the 100 samples, and `settle_lsb` the worst difference between that sample and the same output 1 ns before the next falling edge, both in main LSB (32 uA). `power_mw` is the mean of VDDA times its current, which includes the reference, between the first and the last code.

## Run cost

The clean-clone CI run of 2026-12-23 (`.ci/run` at commit 3112ac7 with an empty HOME, in a clone beside this folder, on this machine's 8 cores) took 26.3 minutes of wall time (1,576 s) and 121.9 minutes of CPU, user and system of the script and its children (`times` at its end): 119.6 minutes of user and 2.3 of system time. The aims are 45 minutes and 160 minutes. `signoff run signoff/murdac.toml` spent 1,196 s of wall time on its rows and 52 s on its five faults, `signoff/murdac_unit_array.toml` about 2 minutes in all (56 s on its three faults), and the tests 170 s. The results table above is from the same run.

The CPU time of each bench below is the user and system time of its processes in that run, sampled every 3 s from `/proc` by their run folders. A process that ended within 3 s of its start can be missed, so the short benches are given as an upper bound.

| Bench, configuration `signoff/murdac.toml` unless named | tt | ss_cold | ff_hot |
|---|---|---|---|
| `dac`, 100-code transient (extracted arrays) | 12.9 min (775 s) | 14.8 min (886 s) | 13.4 min (803 s) |
| `agree`, block runs, the 100-code transient and the model | 13.9 min (833 s) | | |
| `agree_rotate`, `agree_dwa`, 50-code transients | 8.2 min (492 s), 8.1 min (485 s) | | |
| `model`, three seeds each: block runs (with the switching deck) and seven records in Icarus | 476 s (241 + 235) | 498 s (248 + 250) | 446 s (206 + 240) |
| `noise`, load run and `.noise` | 127 s | 96 s | 114 s |
| `switching` | 64 s | 74 s | 59 s |
| `flow`, the OpenROAD flow and its timing | 127 s | | |
| `mismatch`, 10 samples | 15 s | | |
| `logic`, `headroom`, `startup`, `bias_noise` | under 10 s each | under 10 s each | under 10 s each |
| Faults of `signoff/murdac.toml`: the three logic patches on `logic`, the stuck bypass on `bias_noise`, the bypassed sink resistor on `headroom` (rebuilt by `make gds`) | under 15 s each | | |
| `signoff/murdac_unit_array.toml`: DRC, LVS, extraction, `units` at three corners, `gradient` | about 65 s in all | | |
| Its faults: the clustered unit (twice, on `gradient_linear` and `centroid_offset`) and the short strip (`unit_spread_pct`), each rebuilt by `make gds` | 12 to 17 s each | | |
| `signoff/murdac_diff_array.toml`: DRC, LVS, extraction, `array` at three corners, and its two faults | about 40 s in all | | |
| `make gds`: both arrays, the main array's extraction and merge | about 30 s of wall time | | |
| `make test`, 360 tests, each simulator run of a test included | 170 s of wall time | | |

In the model row the two parts are the block runs' ngspice and the records' Icarus. The dac transient holds both extracted arrays and runs on one thread with KLU. The merged main array keeps it near the schematic's cost (816 to 852 s at tt before the array was drawn), because each unit's 64 devices are one instance and the couplings between the units' own nets are written to vssa (Couplings between unit nets slowed every transient, in the design notes). The dac, agreement and model benches make up 95 of the 122 minutes. On a machine of two cores the same work would take about 61 minutes at the least.

The first clean-clone run with the drawn array (commit 4a8e462, the couplings as extracted) also passed, with 32.5 minutes of wall time and 161.2 of CPU. Part of that was the couplings (9 % of the dac transient and 15 % of the switching bench, side by side), and the rest the machine's load, since other simulations ran beside it.

Runs outside CI: `make tied-bit` took 907 s of CPU (dac bench at ss_cold, 2026-12-23, before the array was drawn), `make mc SAMPLES=100 JOBS=2` 4.4 minutes of wall time on the merged netlist (262 s, 2026-12-23), and `make thdn-sweep` 575 and 554 s for its two seeds (2026-12-23, before the array was drawn).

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
