# Murdac

Murdac is the audio current-steering DAC of an AM/FM radio SoC, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A 33-level thermometer main DAC, clocked at 6.25 MHz (128 times oversampled), is paired with a differentiating correction DAC (DIFF-DAC). The DIFF-DAC converts the integrated error of the noise shaper and undoes the integration, so the shaper's out-of-band noise (OBN) cancels at the outputs. The unit current is 8 uA, which gives a differential full scale of +-512 uA, and each output drives 100 Ohm to half supply. The design carries the published 180 nm dual-path DAC (its Figures 1 to 3) to SKY130.

```
 x -> noise shaper (model) -> main code m (0..32) -+
           | error e = y - x                         +-> murdac_select (SV) -> therm[31:0] -> 32 x (latch, driver, murdac_unit) --+
           +-> sum e -> 7-bit quantizer -> D -------+                       -> diffa/diffb[6:0] -> 14 x (latch, driver, murdac_diff_switch)
                                                                                                    murdac_diff_array ---------+
 iref -> murdac_bias -> vbp, vbn ----------------------------------------------------------------------------------------------+
 clk (6.25 MHz) -> kit clock buffers -> 46 retiming latches                              outp/outn -> 100 Ohm each to VDDA/2
```

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, in ngspice 45 with the kit's models. The dac, mismatch and noise figures come from `signoff run signoff/murdac.toml` on 2026-12-21, and the headroom figures from `make headroom` on the same day. The DIFF-DAC array is drawn (`make layout`), but `signoff/murdac.toml` still simulates it from its schematic, so no figure here is from an extracted layout.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Error after gain and offset fit, `error_lsb` (main LSB) | 0.25 at tt, 0.5 at every corner | 0.0065 | 0.0062 | 0.0060 |
| Settling at T/2, `settle_lsb` (main LSB) | 0.5 | 0.0034 | 0.0017 | 0.0018 |
| Total power over the record, `power_mw` (mW) | 1.4 at tt | 0.609 | 0.525 | 0.742 |
| Fitted gain | | 1.012 | 0.974 | 1.040 |
| Full-scale current before the fit, `fullscale_ua` (uA) | | 518.1 | 498.8 | 532.4 |
| Output noise 20 Hz to 20 kHz at mid code, `noise_na` (nA rms, a .noise estimate for a clocked circuit) | 1.9 | 1.47 | 1.33 | 1.63 |
| Flicker noise of one unit sink, one unit source (nA rms) | | 0.136, 0.139 | 0.128, 0.119 | 0.150, 0.157 |
| Unit current sigma over mean, `unit_sigma_pct` (%, mean of 10 fixed seeds at tt) | 0.5 | 0.197 | | |
| DIFF-DAC MSB over mean unit current (10 seeds at tt) | | 0.996 to 1.006 | | |
| vbp (V), `headroom` bench | | 0.630 | 0.304 | 0.948 |
| Unit source and sink current (uA), `headroom` bench | | 8.11, 8.09 | 7.83, 7.77 | 8.31, 8.33 |

The dac bench plays the model's 100-code record (a 62.5 kHz sine at -0.4 dBFS from reset). The record reaches m = 0 and m = 32, and its largest step of the correction code D is 58. The rows that the model, the agreement bench, the logic bench, the flow and the layout will judge are not built yet, and `signoff/pending` lists them. `signoff run` therefore ends SIGNOFF OPEN.

### One-cell switching

The `switching` bench runs the bias, one latch, one driver and one unit with the data toggling every period. It is run outside CI with `signoff sim signoff/murdac.toml switching` (schematic, 2026-12-21). The figures are the largest excursion of the unit's internal nodes a and b while it switches, and the level at which the two switch gates cross.

| Conditions | node a (mV) | node b (mV) | gate crossing (V) |
|---|---|---|---|
| tt | 13.1 | 13.8 | 1.791 |
| ss_cold | 14.1 | 22.3 | 1.604 |
| ss, 1.62 V, 85 C (`--corner ss_cold --at temp=85`) | 17.1 | 19.2 | 1.617 |
| ff_hot | 15.9 | 14.5 | 1.973 |

### CPU time

| Run | CPU time |
|---|---|
| `signoff sim signoff/murdac.toml dac --corner tt` | 8.5 min (512 s) |
| `signoff sim signoff/murdac.toml dac --corner ss_cold` | 9.4 min (563 s) |
| `signoff sim signoff/murdac.toml dac --corner ff_hot` | 8.6 min (518 s) |
| `.ci/run`, whole, on a clean clone | 26.7 and 34.3 min of CPU in two runs (8.9 and 11.6 min of wall time on 8 cores) |

The dac transient has about 2,360 MOS devices and runs on one thread with KLU. The three corners ran side by side on this machine's 8 cores on 2026-12-21.

## Getting started

You need the tools of this machine's image on PATH: ngspice 45, Icarus Verilog 13, Magic 8.3 (for the array's layout), Python 3 with NumPy, GNU make, and `signoff`, the project's sign-off command. The SKY130 kit must be under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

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
| `make mc` | the fixed-seed unit mismatch run (10 seeds at tt) |
| `make noise`, `make headroom`, `make switching` | the noise, gate-headroom and one-cell switching benches at every corner |
| `make signoff` | `signoff run` on the whole configuration |
| `make gds` | draws the DIFF-DAC array, `build/layout/murdac_diff_array.gds`, with Magic |
| `make layout` | draws the array and runs `signoff run signoff/murdac_diff_array.toml` (DRC, LVS, extraction, `msb_ratio` at every corner, the missing-contact fault) |
| `make ntf` | regenerates `model/murdac_ntf.svh` (needs pydsm) |
| `make obn`, `make datasheet` | not built yet; they stop with an error |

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

murdac_select registers its outputs at the rising clock edge. Every retiming latch captures at the falling edge, so main and DIFF-DAC outputs switch together, about 1 ns after it. A sample is read 1 ns before the next rising edge. `error_lsb` is the worst difference between that sample and the ideal output after one least-squares gain and offset over the 100 samples, and `settle_lsb` the worst difference between that sample and the same output 1 ns before the next falling edge, both in main LSB (32 uA). `power_mw` is the mean of VDDA times its current, which includes the reference, between the first and the last code.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `murdac_core`, written by `scripts/core_netlist.py` |
| `rtl/` | `murdac_select`, the element-selection logic |
| `model/` | the real-number noise shaper and the record writer; `murdac_ntf.svh` is written by `scripts/ntf_synth.py` |
| `benches/` | ngspice testbenches and the code player that the dac bench runs in Icarus |
| `tools/` | the dac bench's post step |
| `tests/` | unit tests, planted faults under `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

The NTF coefficients come from pydsm's `synthesizeNTF(3, 128, 1, 1.5, 0)`, a Python port of the Schreier delta-sigma toolbox.
