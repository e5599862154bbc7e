# Murdac verification

This chapter keeps the records of the benches, run by run. Each figure names the command that made it and says whether it comes from the model, the schematic blocks or the extracted array. The README gives the summary, and the datasheet the figures that you design with.

## Cascodes and switched nodes

When a quad changes side, its switched nodes a and b move by 100 Ohm times the output current, and the charge of their capacitance is taken from the output. Each unit therefore has a cascode between its 64 spread source drains and node a (lvt PMOS, 4 / 0.35 um, gate vbpc) and between its spread sink drains and node b (lvt NMOS, 4 / 0.2 um, gate vbnc), so that only the cascodes' drains and the switches' own junctions move with the output. `murdac_diff_switch` holds the same two cascodes with its quad, so every DIFF-DAC bit, the MSB too, is cascoded as a unit is, and the drawn array is unchanged. The source-side switches (2 / 0.15 um lvt) sit in an isolated p-well tied to their output, which removes their body bias, and the sink-side switches are 1 / 0.15 um lvt with their body at vssa. In a layout all source-side switches onto outp can share one such well, and those onto outn another.

`murdac_bias` gives the cascode gates from replicas. vbpc is a copy of the cascode's own V_SG below 8 uA across 56 kOhm from VDDA, so every source cascode holds its spread drains 0.44 to 0.46 V below VDDA. vbnc is a copy of the sink cascode's V_GS above 8 uA in 68 kOhm, fed from an lvt PMOS mirror because vbnc lies within 0.32 V of VDDA at ss_cold. The source and sink replicas that set vbp and vbn carry copies of the same cascodes, so their drains sit at the unit's spread-drain level. The `headroom` bench holds the loads at the full-scale output levels (mid supply plus and minus 24.8 mV) and prints each device's V_DS beyond the model's V_DSAT (`signoff sim signoff/murdac.toml headroom --corner CORNER` and `signoff sim crossings/crossings.toml headroom --corner CORNER`, 2026-12-22, schematic):

| Figure | tt | ss_cold | ff_hot | Lowest at a crossing |
|---|---|---|---|---|
| vbpc, vbnc (V) | 0.824, 1.259 | 0.398, 1.304 | 1.234, 1.187 | |
| Source device, source cascode margin (V) | 0.186, 0.269 | 0.198, 0.159 | 0.174, 0.355 | 0.133 (ss_passive_low), 0.075 (ss_hot) |
| Sink device, sink cascode margin (V) | 0.159, 0.198 | 0.108, 0.108 | 0.186, 0.283 | 0.092 (ss_passive_low), 0.026 (ss_hot) |
| Unit source, sink against iref (%) | -0.04, -0.06 | -0.11, -0.24 | +0.06, +0.09 | -0.16, -0.23 (ss_passive_low) |

The sink cascodes of the smallest DIFF-DAC bits carry as little as 1/64 of a unit's current, so their V_GS is lower and they keep about 0.1 V less margin than a unit's (design notes).

The `switching` bench measures what each switching quad costs with one quad toggled among held units at full-scale output (Switching, below). The dac bench's figures follow from it, since all 14 DIFF-DAC quads switch at nearly every edge. Each cell gives before / after. Before is the landed design without cascodes (its dac runs at ss_cold and ff_hot with the present `tools/dac_post.py` in `build/runs/dac_CORNER` of that design), after the present one, both with the extracted array (`signoff sim --out build/runs/switching_CORNER signoff/murdac.toml switching --corner CORNER`, the dac runs named above, and `crossings/crossings.toml` for ss_passive_low, all 2026-12-22):

| Figure | Aim | tt | ss_cold | ff_hot | ss_passive_low |
|---|---|---|---|---|---|
| `quad_loss_main_ns` (ns) | 0.001 | 0.0188 / 0.0063 | 0.0141 / 0.0037 | 0.0232 / 0.0076 | 0.0141 / 0.0037 |
| `quad_loss_msb_ns` (ns) | 0.001 | 0.0372 / 0.0075 | 0.0355 / 0.0052 | 0.0395 / 0.0088 | 0.0359 / 0.0049 |
| `quad_loss_lsb_ns` (ns) | 0.001 | 0.0159 / 0.0061 | 0.0096 / 0.0040 | 0.0211 / 0.0074 | 0.0095 / 0.0038 |
| `quad_charge_fc`, largest of the three (fC) | 0.1 | -0.111 / 0.0029 | -0.124 / -0.0025 | -0.104 / 0.0026 | -0.120 / 0.0047 |
| `mbb_margin_mv`, lowest of the three (mV) | 3 sigma | 150.5 / 244.1 | -21.0 / 51.0 | 316.9 / 431.7 | -20.9 / 51.0 |
| `node_excursion_mv`, largest of the three (mV) | | 19.6 / 25.0 | 40.3 / 28.0 | 20.5 / 27.0 | 40.3 / 28.4 |
| `glitch_ns` (ns) | 0.05 | 0.261 / 0.066 | 0.239 / 0.051 | 0.276 / 0.075 | 0.238 / 0.049 |
| `dip_pct`, median (%) | 10 | 39.6 / 29.7 | 27.0 / 16.3 | 48.0 / 36.4 | not run / 16.2 |
| `dip_worst_pct` (%) | | 48.8 / 38.0 | 35.4 / 21.3 | 58.8 / 46.1 | not run / 21.2 |

The make-before-break margin is the lower gate crossing less the source-side switch's threshold toward the higher output, and it must exceed three sigma of the pair's threshold difference, 42.9 mV for the 2 um pair (Quad switch mismatch, below). It does at every corner and crossing, the least being 51.0 mV at ss_cold and ss_passive_low. The loss per quad fell by a factor of 2.5 to 7, but stays above its 0.001 ns aim. Most of what is left is the gate overlap: with ideal gate edges and no overlap the main quad loses 0.0014 to 0.0017 ns, which is the charge of the switches' junctions and the cascode's drain. The four designs that were tried, and why the kept one was kept, are in the design notes.

The cascodes cost little elsewhere. The noise at mid code is 1.446, 1.313 and 1.599 nA at tt, ss_cold and ff_hot, against 1.464, 1.331 and 1.621 nA before, both with 8 uA into iref (`signoff sim --out build/runs/noise_CORNER signoff/murdac.toml noise --corner CORNER`, extracted array). VDDA's power over the dac record is 0.648 mW at tt against 0.611 mW before, from the four 8 uA branches that bias the cascodes, less the 1.3 % that the old bench reference's shunt added. The design review (finding E) estimated about 0.35 V of headroom for a cascode on the source side at ss_cold and 0.1 to 0.2 V on the sink side. There the source device and its cascode keep 0.198 and 0.159 V beyond saturation, and the sink device and its cascode 0.108 V each.

## Drawn DIFF-DAC array

`make layout` draws the array from `layout/murdac_diff_array.tcl` in Magic and runs `signoff run signoff/murdac_diff_array.toml`.

| Figure | Value |
|---|---|
| Size | 152.0 um by 100.9 um, 15,395 um2 (`murdac_diff_array.area_um2`) |
| DRC | zero errors in the kit's KLayout deck and in Magic's full rules |
| LVS | match, netgen against `cells/murdac_diff_array.spice` |
| Planted missing contact (`tests/faults/layout_missing_contact.patch`) | caught by LVS |
| Extracted netlist | 648 MOS devices (512 active, 136 ring dummies), 12 res_high_po (8 active, 4 dummy strips), 435 capacitors of 2.56 pF in all |

Each polarity is a 16 by 16 array of unit devices inside a ring of dummies. Rows alternate the MSB and LSB groups, columns alternate the two elements, and the lower half is the upper half turned by 180 degrees, so every group and every bit has its centroid at the array's centre. A tap column splits each array at its centre. The eight resistors are straight strips at their full length, placed dummy, a6, a-LSB, b-LSB, b6, dummy, so the elements and the groups share their centroids, but each resistor's own centroid is not at the centre. The extraction holds capacitance only. `msb_ratio` reads 1.0000 at every corner because the corners hold no mismatch and every unit device is drawn alike. The MSB currents are 8.098, 8.081 and 8.131 uA (source) at tt, ss_cold and ff_hot (array run of 2026-12-22), and each LSB group carries 63/64 of its MSB, so the dummy carries one LSB.

![DIFF-DAC array](doc/murdac_diff_array.png)

The picture is written from the built GDS by `make layout-png` (`$PYTHON_EXE scripts/layout_png.py`, which needs KLayout's Python module).

## Model

The `model` bench (`tools/model_bench.py`) is a command bench that runs at every corner with three fixed seeds. At its corner and seed it first simulates the blocks through the bench's own netlist (`tools/model_blocks.py`): a DC run of the bias, the 32 units and the extracted array gives the source and sink current of every unit and of every bit of both DIFF-DAC elements, a `.noise` run of one unit with its bias lines held gives its white floor and flicker corner, two `.noise` runs of the bias and all 32 units give the bias noise, and the switching deck (`benches/switching.sp`) gives the edge terms. The real-number model then runs in Icarus (`model/murdac_model.sv`): the shaper (`model/murdac_shaper.sv`), `rtl/murdac_select.sv` itself, and a weighted DAC (`model/murdac_dac.sv`) that sums the measured currents of the units and bits that are on and adds noise from a seeded generator. The noise is that of 36 unit shares (32 main units and, per element, the MSB and the LSB group), each with the measured floor and a 1/f part below the measured corner, and a bias term.

The bias term is noise common to every main unit. At code m it reaches the output as 2m - 32 times one unit's share, so it cancels at mid code and is largest at full scale. The block runs take it from the difference between the output noise with all 32 units steered to one side and with 16 to each side, divided by 32, and fit a floor and a corner to it over 20 Hz to 20 kHz. Above about 300 kHz the bias lines filter it, so the fitted white floor overstates it in the OBN band. The model bench keeps the term on. `--bias-noise 0` on `tools/model_bench.py` leaves it out for a comparison.

The weights file (`weights.txt` in the run folder) holds the currents and both noise terms, and the edge terms file (`edges.txt`) holds six numbers from the switching run:

| Edge term | Unit | Quad |
|---|---|---|
| `quad_loss_main_ns`, `quad_charge_main_fc` | ns, fC | main unit |
| `quad_loss_msb_ns`, `quad_charge_msb_fc` | ns, fC | DIFF-DAC MSB |
| `quad_loss_lsb_ns`, `quad_charge_lsb_fc` | ns, fC | each of the six DIFF-DAC LSB quads |

Every quad that switches at a clock edge adds q0 - tau i_out to the charge of the period that follows, where tau is the loss, q0 the charge and i_out the mean of the settled output before and after the edge. A main quad switches when its thermometer bit changes and a DIFF-DAC quad when its bit changes. Note that the swapper inverts the code of each element between samples, so all 14 DIFF-DAC quads switch whenever D holds still, and about 10 of them at an average edge of the 100-code record. Each output row holds the settled sample (`i_total_ua`), which is unchanged, and the period average (`i_average_ua`), which adds the edge charge over 160 ns. The spectra of the combined output are taken from the period average. Only the record with ideal weights runs without edge terms. The block runs fail when the switching run does not print all six terms (`tests/cases/switching/edges.log`, a made-up log, stands in for it in the tests). The switching run takes each seed's mismatch, so its terms vary a little from seed to seed.

Three records of 2^16 samples follow 4,096 samples of warm-up: a -60 dBFS tone in FFT bin 11 (1049 Hz) with the block weights and noise, the same tone with ideal weights and no noise, and a -6 dBFS tone with the block weights and noise. `tools/spectrum.py` takes a Hann-windowed FFT and integrates each band. The OBN band is 20 kHz to 3.125 MHz, THD+N is taken over 20 Hz to 20 kHz without the tone's own bins, and 0 dBFS is a sine of 512 uA peak.

The correction integral peaks near 1.2 LSB, beyond the elements' +-0.99 LSB. The main quantizer therefore takes the other adjacent level when the nearest one would carry the integral out of the 7-bit range (`RANGE_AWARE`, the shaper's default). Both quantizers at tt with three seeds (`signoff sim -j 2 signoff/murdac.toml model --corner tt --samples 3`, the range-aware option overridden for the first line, 2026-12-22):

| Main quantizer | `obn_dbfs` | `reduction_db` | `obn_ideal_dbfs` | Clipped, -60 / -6 dBFS | Peak integral, -60 / -6 dBFS (LSB) |
|---|---|---|---|---|---|
| nearest level | -62.71, -61.44, -61.25 | 32.96, 31.90, 31.56 | -62.83 | 654 / 189 | 1.213 / 1.272 |
| range-aware (default) | -64.98, -63.20, -62.91 | 34.94, 33.38, 32.93 | -65.39 | 146 / 3 | 1.184 / 1.120 |

The 146 samples that still clip are those where both adjacent levels leave the range. The 100-code record of the dac bench never reaches the range (peak integral 0.82 LSB), so it is the same with either quantizer. THD+N misses its stretch row at every corner and seed (-69.5 to -73.5 dB with the edge and bias terms, -67.1 to -72.2 dB before them), because the main path has no element rotation and 0.19 to 0.22 % unit mismatch makes the thermometer DAC a fixed nonlinearity (design review, finding 9).

`make obn` runs the bench at tt and draws `doc/obn_spectrum.png` and `doc/inband_spectrum.png` from its first seed (matplotlib). One model run takes 72 to 73 s of CPU with the noise and switching runs.

The model rows of the results table are from `signoff sim --out build/runs/model_CORNER signoff/murdac.toml model --corner CORNER --samples 3` (2026-12-22, schematic blocks with the extracted array), with the measured edge terms and the bias term. THD+N with and without the bias term was run once at tt, the second with a copy of the configuration whose model command adds `--bias-noise 0` (`build/runs/model_nobias_tt`):

| Seed | `obn_dbfs` | `reduction_db` | `thdn_db` with the bias term | `thdn_db` without it |
|---|---|---|---|---|
| 1 | -62.85 | 32.73 | -70.49 | -71.61 |
| 2 | -63.92 | 33.99 | -73.46 | -75.05 |
| 3 | -63.54 | 33.48 | -69.69 | -70.46 |

The bias term adds 76.0 to 77.0 nA rms from 20 Hz to 20 kHz at full scale at tt (`bias_noise_fs_na`, 82.1 to 83.3 nA at ss_cold, 71.3 to 72.2 nA at ff_hot, floor 9.4 to 10.0 pA/rtHz per unit, corner 5.2 to 6.8 kHz), mostly the flicker noise of the reference mirror devices `xmref` and `xmpull` in `murdac_bias` (one `.noise` contribution listing at 1 kHz, read before the cascodes). The unit mismatch still sets THD+N today. With ideal weights at -6 dBFS, one-off model runs of one seed gave -78.5 dB from the bias term alone and -104.2 dB from the units' own noise alone (before the cascodes, with provisional edge terms), so the bias term would limit a rotation mode. The edge terms move THD+N by less than 0.1 dB (`thdn_settled_db`, from the settled samples, against `thdn_db`).

The `agree` bench (`tools/agree.py`) runs the block runs and the 100-code transient of the dac bench again at tt, plays the same codes through the model with the tt block weights, its edge terms and no noise (`tools/model_play.py`), and prints the worst sample difference with no fit (`agree_lsb`). It also compares the edges. For each of the 100 edges it integrates the transistor output less the settled sample over the period, with the step placed at the switching instant that the dac bench's glitch fit gives (1.20 ns after the clock's falling edge at tt), and takes the model's edge charge from its period average. `agree_edge_fc` is the rms of their difference. Without the shifted step a main LSB step would count 38 fC of delay as charge. `make agree-png` draws `doc/agree_record.png` from its record.

`signoff sim --out build/runs/agree_tt signoff/murdac.toml agree --corner tt` (schematic blocks with the extracted array, 2026-12-22) gave `agree_lsb` = 0.0030 main LSB and `agree_edge_fc` = 3.59 fC, against an rms edge charge of 23.0 fC on the transistors and 24.3 fC in the model (`edge_rms_fc`, `model_edge_rms_fc`, mean difference -0.39 fC). Before the cascodes, with provisional edge terms, the same bench gave 0.0160 main LSB and 24.3 fC against 91.2 fC on the transistors.

## Logic and flow

The `logic` bench (`benches/logic.sh`) runs two benches in Icarus. `benches/logic_tb.sv` drives `murdac_select` from the model's shaper over 16,384 samples, with a reset in mid-record and 168 injected codes above 32, and checks every output at every sample against the model's reference functions (`model/murdac_reference.svh`): the thermometer code and its count of units, the overrange flag, and each element's code in its phase. `benches/logic_reset_tb.sv` starts with nothing initialised and counts every output bit that is X or Z during and after reset.

The `flow` bench (`flow/run.sh`) runs `murdac_select` through the stock OpenROAD flow on sky130hd at 6.25 MHz with the slow (`ss_n40C_1v60`) and fast (`ff_n40C_1v95`) Liberty, then times the routed design one corner at a time with a 5 % derate and reports power at the typical corner. The outputs are constrained against the analog latches' falling-edge capture with 2 ns of setup and 1 ns of hold, and the port budgets count from the mean clock arrival at the registers (`flow/murdac_select.sdc`). The routed logic holds 218 cells in 2,688 um2 (taps and fill not counted). Its 44.5 uW includes the clock tree (10.0 uW) and leakage, at an input activity of 0.5 transitions a cycle. The worst setup path is an output at the slow corner and the worst hold path an input at the fast corner. Both corners are timed on the flow's one nominal-RC SPEF. The flow takes about 90 s of wall time on two cores.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a failing one.

| Patch | Row that catches it | Result (2026-12-22) |
|---|---|---|
| `tests/faults/unit_resistor_shorted.patch`: the unit sink's degeneration resistor shorted | `output_noise` | caught |
| `tests/faults/swapper_phase_stuck.patch`: the swapper's phase does not toggle | `logic_bench` | caught (16,222 mismatches) |
| `tests/faults/diff_msb_32_devices.patch`: every DIFF-DAC MSB of 32 devices, in the schematic and the layout script, rebuilt by `make gds` | `obn_reduction` | caught |
| `tests/faults/layout_missing_contact.patch`: one contact left out of the array | LVS of `signoff/murdac_diff_array.toml` | caught |

With 32 devices the MSB carries 6.81 uA (source) and 7.52 uA (sink) at tt instead of 8.10 and 8.08 uA, and LVS still matches (`signoff run signoff/murdac_diff_array.toml` on a patched copy). The model bench on a patched copy (`signoff sim signoff/murdac.toml model --corner CORNER --samples 3`, 2026-12-22) gave a reduction of 18.40 dB at tt, 20.01 dB at ss_cold and 17.02 dB at ff_hot, worst of three seeds, and a combined OBN of -48.4, -50.0 and -46.9 dBFS. The row fails at tt and ff_hot. At ss_cold the MSB loses least, because the resistors are high there and take a larger share of the gate drive, and the reduction stays just above 20 dB.

## Long mismatch run

`make mc SAMPLES=100 JOBS=2` (here `signoff sim --out build/runs/mc_100 signoff/murdac.toml mismatch --samples 100 -j 2`, tt, seeds fixed by signoff, 2026-12-22, cascoded cells, 8 uA into the iref pin) gives the figures below. The units and the bias are schematics, and the MSB ratios are read on the extracted array through each MSB's own cascoded switch, whose every drawn device takes its own mismatch draw.

| Figure | Mean | Range over 100 seeds | Sigma over seeds |
|---|---|---|---|
| `unit_sigma_pct` (%) | 0.201 | 0.139 to 0.257 | 0.025 |
| Mean unit current (uA) | 8.002 | 7.819 to 8.156 | 0.067 |
| DIFF-DAC MSB over mean unit current, element a | 1.0003 | 0.9933 to 1.0041 | 0.0021 |
| DIFF-DAC MSB over mean unit current, element b | 1.0004 | 0.9956 to 1.0059 | 0.0023 |
| Main DAC INL, `inl_lsb` (main LSB) | 0.0086 | 0.0033 to 0.0182 | 0.0032 |
| Main DAC DNL, `dnl_lsb` (main LSB) | 0.0046 | 0.0026 to 0.0068 | 0.0008 |

The worst INL of the 100 seeds is 0.0182 main LSB and the worst DNL 0.0068 main LSB. The spread of the mean unit current (0.84 %) is a gain common to every unit and every DIFF-DAC bit, which comes from the bias and which the fit removes.

## Crossings

`crossings/crossings.toml` holds four once-off corners outside `signoff/`, with the same blocks and the extracted array: ss at 1.62 V and 85 C (`ss_hot`, passives high), ff at 1.62 V and 85 C (`ff_low`, passives low), and passives against the transistors (`ss_passive_low`: ss, 1.62 V, -40 C, passives low; `ff_passive_high`: ff, 1.98 V, 85 C, passives high). `make crossings` runs the headroom, switching, noise, array and startup benches there, and `make crossing-dac CORNER=NAME` the dac bench. The figures below are from those benches with the cascoded cells on 2026-12-22 (`signoff sim --out build/runs/BENCH_CORNER crossings/crossings.toml BENCH --corner CORNER`), except `msb_ratio`, which is from the array runs of 2026-12-21 (the array and its bench did not change). No block stopped working and no row was missed.

| Figure | Limit | ss_hot | ff_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| `unit_p_err_pct`, `unit_n_err_pct` (%) | | -0.065, -0.198 | -0.050, -0.077 | -0.160, -0.231 | +0.020, +0.016 |
| vbp (V) | | 0.506 | 0.596 | 0.354 | 0.894 |
| vbpc, vbnc (V) | | 0.551, 1.305 | 0.874, 1.141 | 0.538, 1.173 | 1.082, 1.367 |
| `margin_v` (V) | | 0.026 | 0.138 | 0.092 | 0.124 |
| `noise_na` (nA) | 1.9 | 1.38 | 1.59 | 1.57 | 1.35 |
| `msb_ratio` | 0.99 to 1.01 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| `startup_ua` (uA) | | 7.985 | 7.994 | 7.982 | 8.001 |
| Switch threshold, gate crossing (V) | | 1.401, 1.609 | 1.300, 1.598 | 1.535, 1.612 | 1.481, 1.938 |
| `overlap_ns` (ns) | | 0.112 | 0.083 | 0.078 | 0.068 |
| Node a, node b excursion (mV) | | 41.4, 33.9 | 34.4, 25.6 | 43.6, 39.6 | 32.4, 26.7 |
| `error_lsb`, `settle_lsb` (main LSB) | 0.5, 0.5 | 0.0028, 0.0012 | | 0.0030, 0.0008 | |
| `glitch_ns`, `glitch_resid_fc` | | 0.065, 4.66 | | 0.049, 4.62 | |
| `dip_pct`, `dip_worst_pct` (%) | | 18.1, 23.4 | | 16.2, 21.2 | |

The least saturation margin is that of the sink cascode at ss_hot (26 mV), where the slow devices are hot and the passives high. The noise bench's operating point at ss_hot settled with the latches in other states than its node sets, so the ss_hot noise figure is from a copy of the bench that adds `.options noopiter` (design notes). The dac bench ran at ss_passive_low, where the make-before-break margin is least, and at ss_hot, the slowest devices with the hottest junctions.

## Tied bit

`make tied-bit` copies the project, applies `tests/faults/unit31_bit_tied.patch` (unit 31's latch reads vssa in place of therm31) and runs the dac bench at ss_cold. On 2026-12-21 it gave `error_lsb` = 0.967 main LSB, so `error_every_corner` (0.5) failed as it must. The patch was regenerated for the cascoded cells on 2026-12-22 and not run again since.

## Switching

The `switching` bench (`make switching`) runs two cases in one transient. In the first, the bias, one latch, one driver and one unit switch with the data toggling every period, and the outputs stay within 1 mV of mid supply. The switch threshold is the output voltage plus the lvt switch's own threshold at its bias, and `overlap_ns` is the longer of the two edges' times with both gates above it. The figures below are from `signoff sim --out build/runs/switching_CORNER signoff/murdac.toml switching --corner CORNER` on 2026-12-22 (schematic), with the landed design before the cascodes for comparison (same bench, `build/signoff/switching_CORNER` of that design). With the source-side switches' body tied to their output the threshold no longer rises with the output, so at ss_cold the gates cross 77 mV above it instead of 5 mV.

| Corner | Threshold (V) | Gate crossing (V) | `overlap_ns` | Node a, node b (mV) | Gate rise, fall 10 to 90 % (ns) |
|---|---|---|---|---|---|
| tt | 1.509 | 1.778 | 0.075 | 31.2, 26.2 | 0.080, 0.055 |
| ss_cold | 1.535 | 1.612 | 0.078 | 43.4, 39.4 | 0.109, 0.065 |
| ff_hot | 1.481 | 1.939 | 0.068 | 32.5, 27.0 | 0.069, 0.049 |
| tt, before | 1.571 | 1.749 | 0.064 | 25.6, 15.6 | 0.101, 0.068 |
| ss_cold, before | 1.592 | 1.597 | 0.011 | 42.5, 22.1 | 0.137, 0.078 |
| ff_hot, before | 1.549 | 1.894 | 0.065 | 25.7, 16.4 | 0.088, 0.062 |

The second case measures what one switching quad costs at full-scale output. Two copies run side by side, one held at +512 uA and one at -512 uA, each with its own bias, kit clock buffer, 100 Ohm loads and 1 pF on each output. In each copy a main unit (`murdac_unit`), the DIFF-DAC MSB (a6) and an LSB (a0) of the extracted array switch in turn through their own latch and driver, at 410 and 570 ns, 730 and 890 ns, and 1050 and 1210 ns. The other DIFF-DAC bits are held through their own `murdac_diff_switch` with fixed gates, and an ideal current between the outputs holds the rest of the code, so that the quad's full-scale state reads 511.9 to 512.0 uA. The held units are ideal, so the kick of a switching quad on vbp and vbn reaches its own source and the array of its copy, but no other unit.

The charge error of an edge is the output charge, i(outp) - i(outn) through the loads, from 5 ns before the clock's falling edge to 70 ns after it, less that of an ideal step at the gate crossing. For each edge the two levels give q = -tau * i_out + q0, where i_out is the mean of the settled levels before and after the edge.

| Figure | Definition |
|---|---|
| `quad_loss_main_ns`, `quad_loss_msb_ns`, `quad_loss_lsb_ns` (ns) | tau, mean of both edges; positive when charge is missing |
| `quad_charge_main_fc`, `quad_charge_msb_fc`, `quad_charge_lsb_fc` (fC) | q0, mean of both edges; negative when charge is missing |
| `quad_loss_ns`, `quad_charge_fc` | the largest magnitude of the three quads |
| `mbb_margin_main_mv` and the same for msb and lsb (mV) | the lower gate crossing of the two edges less the switch threshold at full scale, worst of both levels |
| `mbb_margin_mv` | the lowest of the three |
| `node_excursion_main_mv` and the same for msb and lsb (mV) | node a beyond its settled band within 40 ns of an edge, worst of both edges and levels |
| `node_excursion_mv` | the largest of the three |

The switch threshold at full scale is the higher output plus the source-side switch's vth, read before each edge, and the larger of the two edges. A negative margin means that both switches of the quad are off while they hand over. The figures of the present cells, from the runs named above and `signoff sim --out build/runs/switching_CORNER crossings/crossings.toml switching --corner CORNER` for the crossings (2026-12-22, schematic blocks with the extracted array):

| Figure | tt | ss_cold | ff_hot | ss_passive_low | ss_hot | ff_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| `quad_loss_main_ns` | 0.0063 | 0.0037 | 0.0076 | 0.0037 | 0.0052 | 0.0059 | 0.0077 |
| `quad_loss_msb_ns` | 0.0075 | 0.0052 | 0.0088 | 0.0049 | 0.0072 | 0.0074 | 0.0091 |
| `quad_loss_lsb_ns` | 0.0061 | 0.0040 | 0.0074 | 0.0038 | 0.0058 | 0.0057 | 0.0077 |
| `quad_charge_main_fc` | 0.0003 | -0.0015 | 0.0021 | -0.0010 | -0.0051 | -0.0012 | 0.0044 |
| `quad_charge_msb_fc` | -0.0023 | 0.0005 | 0.0000 | 0.0047 | -0.0117 | -0.0062 | -0.0039 |
| `quad_charge_lsb_fc` | 0.0029 | -0.0025 | 0.0026 | -0.0038 | 0.0006 | -0.0028 | 0.0033 |
| `mbb_margin_main_mv`, msb, lsb | 244.6, 246.1, 244.1 | 52.6, 53.3, 51.0 | 432.8, 433.8, 431.7 | 52.7, 53.3, 51.0 | 183.5, 184.8, 182.5 | 272.9, 274.2, 271.6 | 433.0, 433.8, 431.7 |
| `node_excursion_main_mv`, msb, lsb | 25.0, 25.0, 23.6 | 28.0, 27.9, 25.0 | 27.0, 27.2, 25.9 | 28.4, 28.3, 25.0 | 30.1, 29.9, 27.8 | 27.8, 27.8, 26.1 | 27.1, 27.1, 25.9 |

The same figures of the landed design before the cascodes (its own `build/signoff/switching_CORNER` runs, 2026-12-22):

| Figure | tt | ss_cold | ff_hot | ss_passive_low |
|---|---|---|---|---|
| `quad_loss_main_ns` | 0.0188 | 0.0141 | 0.0232 | 0.0141 |
| `quad_loss_msb_ns` | 0.0372 | 0.0355 | 0.0395 | 0.0359 |
| `quad_loss_lsb_ns` | 0.0159 | 0.0096 | 0.0211 | 0.0095 |
| `quad_charge_main_fc` | 0.001 | -0.033 | 0.001 | -0.031 |
| `quad_charge_msb_fc` | -0.111 | -0.124 | -0.104 | -0.120 |
| `quad_charge_lsb_fc` | -0.003 | -0.003 | 0.004 | -0.002 |
| `mbb_margin_main_mv`, msb, lsb | 150.5, 157.0, 153.5 | -21.0, -14.9, -19.6 | 316.9, 322.9, 319.5 | -20.9, -14.9, -19.6 |
| `node_excursion_main_mv`, msb, lsb | 18.4, 12.4, 19.6 | 29.0, 11.7, 40.3 | 19.8, 13.7, 20.5 | 29.0, 11.7, 40.3 |

Before the cascodes, the sum over two MSBs and twelve LSBs came close to the dac bench's `glitch_ns` (0.265 against 0.261 ns at tt), because all 14 DIFF-DAC quads switch whenever D holds still. With the cascodes the sum overstates it (0.088 against 0.066 ns at tt, 0.058 against 0.051 at ss_cold, 0.107 against 0.075 at ff_hot), since about 10 of the 14 switch at an average edge of the record and the overlap part of the loss depends on the edge. Before the cascodes every quad broke before it made at full scale at ss_cold and ss_passive_low. Now the least margin is 51.0 mV, against three sigma of 42.9 mV.

Most of the loss of a main or MSB quad falls on the edge that moves the output away from mid, while an LSB quad loses about the same on both edges. At tt the main quad's charge error at 496 uA is -17.5 fC on that edge and -1.2 fC on the other one. The fit puts the difference into q0 of opposite signs on the two edges (about 8 fC), which cancel in the mean.

The transient runs with a 1 ns step ceiling, `trtol=1`, `reltol=1e-4` and KLU. A 10 ps ceiling on the two extracted arrays would take tens of minutes, and these settings keep the one-cell figures within 1 % of the 10 ps run. A corner takes 84 to 96 s of wall time, with two corners side by side. Node a is read inside each cell, on its cascode's drain.

## Quad switch mismatch

`benches/quad_mismatch.sp` holds one unit with both gates high and its outputs at mid supply, so that each pair of switches shares its bias, and prints the threshold difference of the source-side pair (`source_dvth_mv`, xsap less xsan) and of the sink-side pair (`sink_dvth_mv`, xsbn less xsbp) from a DC run with mismatch on. It is a once-off run outside CI (`make quad-mismatch`). With no mismatch both differences are exactly zero. `signoff sim --out build/signoff/quad_mismatch_ss_cold_100 signoff/murdac.toml quad_mismatch --corner ss_cold --samples 100` gave the figures below (2026-12-22, schematic unit, fixed seeds 1 to 100).

| Pair | Sigma (mV) | Mean (mV) | Range (mV) |
|---|---|---|---|
| Source side, 8 / 0.15 um lvt, body at vssa (before the cascodes) | 7.41 | -0.69 | -19.7 to 16.4 |
| Sink side, 4 / 0.15 um lvt (before the cascodes) | 10.2 | 1.76 | -28.3 to 30.1 |
| Source side, 2 / 0.15 um lvt, body tied to the output | 14.3 | | -28.0 to 37.3 |
| Sink side, 1 / 0.15 um lvt | 20.7 | | -58.7 to 59.1 |

The last two rows are from `make quad-mismatch` on the present cells (2026-12-22, fixed seeds 1 to 100, run folder `build/signoff/murdac.sim.quad_mismatch`). Three sigma of the source-side pair, 42.9 mV, is what the make-before-break margin must exceed. The sink-side pair has no such margin to keep: its switches' source is node b, which follows their gates down until one of them carries the sink's current (design notes).
