# Murdac verification

This chapter keeps the records of the benches, run by run. Each figure names the command that made it and says whether it comes from the model, the schematic blocks or the extracted array. The README gives the summary, and the datasheet the figures that you design with.

## Cascodes and switched nodes

When a quad changes side, its switched nodes a and b move by 100 Ohm times the output current, and the charge of their capacitance is taken from the output. Each unit therefore has a cascode between its 64 spread source drains and node a (lvt PMOS, 4 / 0.35 um, gate vbpc) and between its spread sink drains and node b (lvt NMOS, 4 / 0.2 um, gate vbnc), so that only the cascodes' drains and the switches' own junctions move with the output. The cascodes and the quad are one cell, `murdac_unit_switch`, which every main unit and every DIFF-DAC bit uses, so every bit, the MSB too, is cascoded as a unit is, and the drawn arrays hold only the sources, sinks and their resistors. The source-side switches (2 / 0.15 um lvt) sit in an isolated p-well tied to their output, which removes their body bias, and the sink-side switches are 1 / 0.15 um lvt with their body at vssa. In a layout all source-side switches onto outp can share one such well, and those onto outn another.

`murdac_bias` gives the cascode gates from replicas. vbpc is a copy of the cascode's own V_SG below 8 uA across 56 kOhm from VDDA, so every source cascode holds its spread drains 0.44 to 0.46 V below VDDA. vbnc is a copy of the sink cascode's V_GS above 8 uA in 63 kOhm (68 kOhm in the runs of 2026-12-22 below), fed from an lvt PMOS mirror because vbnc lies within 0.32 V of VDDA at ss_cold. The source and sink replicas that set vbp and vbn carry copies of the same cascodes, so their drains sit at the unit's spread-drain level. The `headroom` bench holds the loads at the full-scale output levels (mid supply plus and minus 24.8 mV) and prints each device's V_DS beyond the model's V_DSAT (`signoff sim signoff/murdac.toml headroom --corner CORNER` and `signoff sim crossings/crossings.toml headroom --corner CORNER`, 2026-12-22, schematic):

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

## Quiet bias

The bias noise common to every unit reached the output in proportion to the code, 76 nA rms at full scale at tt, and alone limited THD+N at -6 dBFS to -78.6 dB in any mode (design review, finding M). `murdac_bias` now takes each of its four lines, vbp, vbn, vbpc and vbnc, from a raw line (the replicas of the cascoded design) through a low-pass filter:

| Part | What it is | Why |
|---|---|---|
| Series element | eight pseudo-resistors in series, each a 0.42 / 8 um device (lvt NMOS on vbp and vbpc, PMOS on vbn and vbnc) in its own well tied to the raw line | about 20 GOhm a line at zero V_DS; no junction on a unit line carries a bias, so none leaks |
| Gate reference | 55 copies of the same device, diode connected from the raw line, fed 0.57 nA from a 96:1 mirror of the reference | holds every pseudo-resistor at 1/55 of the trickle, so the resistance tracks over the corners (18.7 to 20.8 GOhm, `filter_p_gohm`, `filter_n_gohm`) |
| Line capacitance | vbp and vbn: one 20 x 20 um and three 30 x 30 um MIM capacitors and the unit gates; vbpc and vbnc: one 20 x 20 um MIM and the cascode gates | corners of 0.67 to 1.65 Hz on vbp and vbn and 9 to 20 Hz on the cascode lines; the pseudo-resistors' own kT/C stays near 3 uV above 20 Hz |
| Bypass | one minimum switch across each filter, on the new `settle` pin (PMOS on vbn and vbnc, which sit near VDDA at ss_cold) | the unit lines follow the raw lines during start-up instead of charging over seconds |

Degenerating the reference mirrors instead does not fit under vbp at ss_cold, where vbp is 0.30 V (finding S). The figures below are from the clean-clone sign-off run of 2026-12-23 (`signoff run signoff/murdac.toml`, `build/signoff/murdac/spec/BENCH/CORNER`, schematic) and from `signoff sim --out build/runs/BENCH_CORNER crossings/crossings.toml BENCH --corner CORNER` at the crossings (2026-12-23, with the final cells, schematic).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `bias_noise_fs_na`, 20 Hz to 20 kHz, full-scale noise less mid-code noise in power (nA, a .noise estimate) | 10, own row | 2.97 | 2.75 | 3.65 |
| `bias_noise_wide_na`, the same from 2 Hz (nA) | | 8.85 | 8.36 | 11.30 |
| Filter corner of vbp, vbn (Hz) | | 0.93, 0.72 | 0.85, 0.67 | 1.65, 1.23 |
| Filter corner of vbpc, vbnc (Hz) | | 10.3, 10.3 | 9.0, 9.4 | 19.6, 18.5 |
| Unit line less raw line in the operating point, vbp, vbn (uV) | | 0.043, -0.001 | 0.004, -0.007 | 0.009, 0.001 |
| Current through the filter that leaks off vbp, vbn (fA) | | 0.0023, -0.0001 | 0.0002, -0.0004 | 0.0005, 0.0001 |
| `startup_ua`, unit current over the last 10 ms of a 1 s run that ramps the supply in 10 us and releases settle 10 ms later (uA) | 7.92 to 8.08, own row | 7.994 | 7.979 | 8.006 |
| `startup_settle_us`, time from the end of the ramp until both unit currents stay within 0.1 % of their end values, settle held high (us) | | 7.5 | 13.2 | 1.2 |
| `release_step_pct`, lasting step of the unit current when settle opens (%) | | 0.018 | 0.015 | 0.023 |
| `margin_v`, least saturation margin of the unit at full scale (V) | 0.05, own row | 0.121 | 0.075 | 0.148 |
| `unit_p_err_pct`, `unit_n_err_pct` against iref (%) | +-1, own rows | -0.046, -0.079 | -0.119, -0.265 | +0.051, +0.073 |

The leakage figures are what the kit's device models leak at the operating point: the line offset over the filter's resistance. They stay under 0.01 fA at ff_hot, because every well on a filtered line is tied to its raw line. The MIM capacitors and the gates leak nothing in the models, so a gate or capacitor leak of the silicon is not in these figures. The filter's resistance would have to fall a thousandfold before an offset of 0.01 % of a unit (about 30 uV on vbp) appeared.

After the supply ramp the bias holds its raw lines through the closed bypass and settles within 1.2 to 13.2 us. Settle must stay high for at least 1 ms, while the pseudo-resistors' gate references charge on their 0.57 nA trickle (design notes, "Bypass released before its gate references settle"); the bench holds it for 10 ms and reads the unit current over the last 10 ms of a 1 s run, five filter time constants after the release. The `bias_noise` deck runs `.noise` of the bias with the 32 units at full-scale code and at mid code into noiseless loads and prints `bias_noise_fs_na`. The same run with the bypasses stuck closed (`tests/faults/filter_bypass_stuck.patch`) reads 72 to 83 nA and fails the row.

At the crossings:

| Figure | ss_hot | ff_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| `bias_noise_fs_na` (nA) | 2.48 | 3.79 | 4.28 | 2.66 |
| `bias_noise_wide_na` (nA) | 8.31 | 11.31 | 11.05 | 9.39 |
| Filter corner of vbp, vbn (Hz) | 1.25, 0.97 | 1.64, 1.19 | 0.94, 0.71 | 1.47, 1.14 |
| Filter corner of vbpc, vbnc (Hz) | 13.3, 13.2 | 19.4, 18.2 | 11.2, 11.6 | 15.7, 14.9 |
| `startup_ua` (uA) | 7.983 | 7.993 | 7.979 | 8.001 |
| `startup_settle_us` (us) | 8.1 | 3.6 | 20.0 | 1.7 |
| `release_step_pct` (%) | 0.012 | 0.021 | 0.023 | 0.015 |
| `margin_v` (V) | 0.062 | 0.104 | 0.063 | 0.172 |
| `unit_p_err_pct`, `unit_n_err_pct` (%) | -0.071, -0.217 | -0.057, -0.097 | -0.166, -0.260 | +0.012, -0.000 |

The headroom figures at the crossings are from `signoff sim --out build/runs/headroom2_CORNER crossings/crossings.toml headroom --corner CORNER` (2026-12-23, schematic), run on a working copy of the bias work whose cells and benches are those of this version. Every row of the project's own holds at every crossing.

The noise that an `iref` source may carry is in the datasheet (Reference current): above the filters' corners up to 100 pA/rtHz white, or 1/f noise of 250 pA/rtHz at 1 Hz, keeps its share of THD+N at -6 dBFS at -96 dB (ff_hot, one-off AC runs of the `bias_noise` deck with an AC source on iref).

## Noise at mid code

The `noise` bench (`tools/noise_bench.py`) first runs `benches/noise_load.sp`, a 240 ns transient in which one falling clock edge loads mid code (16 units on, element codes 64 and 63) into every latch, and writes every node voltage. `benches/noise.sp` then takes those voltages as node sets, so its operating point holds the loaded states by construction at every corner and crossing. It prints the states that it holds (`main_units_on`, `diffa_code`, `diffb_code`, `latch_errors`) and fails on a wrong one, then runs `.noise` with the clock stopped high and the 100 Ohm loads noiseless. In the clean-clone sign-off run of 2026-12-23 (schematic blocks with the extracted array) every corner held 16 units on and no latch error:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `noise_na`, 20 Hz to 20 kHz (nA rms, a .noise estimate for a clocked circuit) | 1.9 | 1.443 | 1.307 | 1.597 |
| `noise_a_na`, A-weighted (nA rms) | | 1.103 | 1.000 | 1.220 |
| `dr_a_db`, against a 512 uA peak sine (dB(A)) | | 110.3 | 111.2 | 109.4 |
| `mid_current_ua`, the differential output at mid code (uA) | | -0.012 | -0.013 | -0.012 |

The unit sink and source flicker noise, which the bench printed before, now come from the model's unit noise run: 0.132 to 0.133 and 0.134 to 0.135 nA at tt, 0.121 to 0.125 and 0.116 to 0.117 nA at ss_cold, 0.147 to 0.148 and 0.150 to 0.151 nA at ff_hot (`unit_sink_flicker_na`, `unit_source_flicker_na` of the model bench, three seeds, same run). Why the bench was changed is in the design notes ("Noise bench operating point at the ss_hot crossing", "Noise bench run time").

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

![DIFF-DAC array](murdac_diff_array.png)

The picture is written from the built GDS by `make layout-png` (`$PYTHON_EXE scripts/layout_png.py`, which needs KLayout's Python module).

## Drawn main array

The 32 main units' sources and sinks are one cell, `murdac_unit_array`, and each unit's cascodes and quad sit in `murdac_unit_switch`, the cell that the 14 DIFF-DAC bits use as well. `make gds` draws the array from `layout/murdac_unit_array.tcl` in Magic, has signoff extract it (`signoff extract -D merged= signoff/murdac_unit_array.toml murdac_unit_array`, capacitance only), and writes the signed-off netlist with `scripts/merge_extraction.py`. `signoff run signoff/murdac_unit_array.toml` signs the array off alone.

| Figure | Value |
|---|---|
| Size | 338.5 um by 402.7 um, 136,297 um2 (`murdac_unit_array.area_um2`) |
| DRC | zero errors in the kit's KLayout deck and in Magic's full rules |
| LVS | match, 128 devices and 68 ports against `cells/murdac_unit_array.spice` |
| Magic's extraction | 4,488 MOS devices (4,096 active, 392 ring dummies), 68 res_high_po (64 active, 4 dummy strips), 4,356 capacitors of 34.92 pF in all (signoff's `murdac_unit_array.wiring_fF` of the merged netlist reads 56.73 pF, since each coupling written to vssa counts once at each of its nets) |
| Merged netlist | 68 MOS instances (64 units with m = 64 and mult = 64, named after their schematic devices, and 4 groups of dummies), every resistor, the 324 capacitors that touch vdda, vssa, vbp or vbn as extracted, and the 4,032 couplings between two of the units' own nets (p, n, sp and sn) written as the same capacitance from each net to vssa (128 capacitors), 452 capacitors in all |
| Supply straps | met3, 15 um wide, fed from the middle: vdda 0.2322 Ohm and vssa 0.2735 Ohm from the middle to either end, a drop of at most 0.059 and 0.070 mV with all 256 uA through one half |
| Wiring of one unit's drain net (p0, n0) | 362 fF and 403 fF, of which the schematic had none |

Each polarity is 32 rows of 64 unit devices inside a ring of dummies (34 by 66 sites), with tap columns placed symmetrically so that no device lies more than 12.7 um (P) or 14.9 um (N) from a tap. A unit's devices in one quadrant are mirrored into the other three, so its centroid is the array's centre in both axes. In a quadrant the 16 rows fall into four groups ({0, 7, 11, 12}, {1, 6, 10, 13}, {2, 5, 9, 14}, {3, 4, 8, 15} by distance from the centre), each holding eight units, and a unit takes four columns of a row ({c, 15 - c, 16 + c, 31 - c}, with c from {0, 7, 3, 4} or {1, 6, 2, 5} over its four rows), so a unit covers 4 rows and 16 columns of every quadrant and each row carries 16 nets. Every unit's mean squared distance from the centre lies within 1.00 % (P) and 0.95 % (N) of the array's. The resistor strips stand above each array in bit-reversed order (position p holds unit bitrev5(p)), with a shorted dummy strip at each end, so that a gradient along a bank does not fall on the first spatial harmonic of the ring of 32 units that the rotate and dwa modes use.

![Main current-source array](murdac_unit_array.png)

### Rows of the array alone

From `signoff run signoff/murdac_unit_array.toml` in the clean-clone CI run of 2026-12-23 at commit 3112ac7 (SIGNOFF PASS). The `units` bench holds both drawn arrays on one schematic bias at DC, every drain at mid supply, the supplies through the two strap resistors. The `gradient` bench reads the GDS.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `unit_spread_pct`, worst unit from the mean of the 32, no mismatch (%) | 0.1 | 1.9e-9 | 1.4e-9 | 2.2e-9 |
| `main_over_msb`, mean unit over each DIFF-DAC MSB | 0.995 to 1.005 | 0.9998 | 0.9998 | 0.9998 |
| `centroid_offset_um`, worst main unit (um) | 1 | 0 | | |
| `gradient_linear_pct`, 1 %/mm in the worst direction (%) | 0.02 | 0 | | |
| `gradient_quadratic_pct`, 1 % at the array's corner (%) | 0.05 | 0.0035 | | |

The spread is the solver's noise: the extraction holds no wire resistance, and every unit is drawn alike. The DIFF-DAC's figures from the same bench are 0 um of centroid offset for bits 1 to 6, 3.38 um for bit 0 (a single device beside the centre), a linear error of at most 3.4e-5 LSB and a radial one of at most 0.037 LSB (the MSB, which sits on the even rows, +0.058 % of a device).

| Planted fault | Row | Result |
|---|---|---|
| `tests/faults/unit_source_clustered.patch`: unit 0's 64 source devices in the lower left quadrant, LVS still matching | `gradient_linear`, `centroid_offset` | caught, 0.078 % and 78.1 um |
| `tests/faults/unit_resistor_short.patch`: unit 18's source strip drawn 89.5 um instead of 90 um | `unit_spread_pct` | caught, 0.436 % at ss_cold |

A strip 10 % short does not reach the bench. Signoff's extraction compares each resistor's length with the schematic's within the 1 % it allows any size, and refused the 81 um strip ("xrp18 is res_high_po W=1.41 L=90 in the schematic and W=1.41 L=81 in the layout"), so `make gds` stopped there. The planted strip is therefore 0.56 % short, within that tolerance, and the bench reads 0.44 % on the unit.

### The split on the schematic

Before anything was drawn, the benches ran on the split schematic at tt (`signoff sim --out build/split/BENCH signoff/murdac.toml BENCH --corner tt`, 2026-12-23) against the clean-clone CI run of 2026-12-23 at commit 5bca9a0, before the split.

| Figure | Before | Split schematic |
|---|---|---|
| `headroom.margin_v` (V) | 0.120780 | 0.120781 |
| `headroom.unit_p_err_pct`, `unit_n_err_pct` (%) | -0.04568, -0.07859 | -0.04567, -0.07859 |
| `startup.startup_ua` (uA) | 7.993895 | 7.993896 |
| `switching.quad_loss_main_ns`, `msb`, `lsb` (ns) | 0.006355, 0.007468, 0.006142 | 0.006352, 0.007470, 0.006138 |
| `noise.noise_na` (nA) | 1.4433 | 1.4433 |
| `dac.error_lsb`, `power_mw` | 0.003452, 0.648322 | 0.003452, 0.648322 |
| `bias_noise.bias_noise_fs_na` (nA) | 2.972 | 2.939 |
| `mismatch.unit_sigma_pct`, mean of 10 seeds (%) | 0.1992 | 0.1957 |
| `model`, worst mode's OBN over three seeds (dBFS) | -59.54 | -61.59 |

The circuit is the same, device for device. Two figures move for reasons of the simulator, not of the circuit. The bias noise at full scale depends on the operating point of the filters' pseudo-resistors, which the default tolerance leaves loose: with `reltol=1e-6` on the same deck the two read 2.969 and 2.959 nA. Mismatch draws follow the order in which the devices are instantiated, so each seed draws other values for each unit once the units are one cell, and the seeded figures (unit sigma, the model's OBN and THD+N) change as a new draw of the same spread does.

### On the extracted array

The same benches at tt with both arrays extracted (`signoff sim --out build/ext/BENCH signoff/murdac.toml BENCH --corner tt`, 2026-12-23):

| Figure | Split schematic | Both arrays extracted |
|---|---|---|
| `headroom.margin_v` (V) | 0.120781 | 0.120781 |
| `startup.startup_ua` (uA) | 7.9939 | 7.9939 |
| `switching.quad_loss_main_ns`, `msb`, `lsb` (ns) | 0.006352, 0.007470, 0.006138 | 0.010236, 0.007474, 0.006137 |
| `noise.noise_na` (nA) | 1.4433 | 1.4433 |
| `dac.error_lsb`, `settle_lsb` (main LSB) | 0.003452, 0.002732 | 0.003623, 0.002842 |
| `dac.glitch_ns` (ns), `dip_pct` (%) | 0.0654, 29.73 | 0.0671, 29.71 |
| `dac.power_mw` (mW) | 0.648322 | 0.648381 |
| `bias_noise.bias_noise_fs_na` (nA) | 2.939 | 3.013 |
| dac transient CPU at tt, user (s) | 816 to 852 before the split | 824 |

The merge keeps the dac transient's CPU near the schematic's, because the simulator sees 68 MOS instances for the array where the schematic had 64. The figures in this table are from a merged netlist that kept the couplings between unit nets as extracted; writing them to vssa instead moved `error_lsb` from 0.0036226 to 0.0036239, `settle_lsb` from 0.0028422 to 0.0028473, `glitch_ns` from 0.06713 to 0.06725, `dip_pct` from 29.707 to 29.698 and `quad_loss_main_ns` from 0.010236 to 0.010362, and cut the dac transient's CPU at tt from 831 to 754 s and the switching bench's from 133 to 113 s (both netlists side by side, `signoff sim ... --corner tt`, 2026-12-23). Unmerged, the array's 4,488 devices would about double it (the estimate in the review of the plan was 30 minutes a corner). The extracted drain wiring raises the main quad's loss by 61 % (design notes, "Main quad loss on the drawn drain wiring").

### Unit mismatch on the merged netlist

`make mc SAMPLES=100 JOBS=2` on both netlists (`signoff sim --out build/runs/mc100_drawn signoff/murdac.toml mismatch --samples 100 -j 2`, and the same with `--schematic` into `build/runs/mc100_schematic`, tt, 2026-12-23; 262 s and 61 s of wall time):

| Figure | Schematic, mean (range) | Merged extraction, mean (range) |
|---|---|---|
| `unit_sigma_pct` (%) | 0.2039 (0.1439 to 0.2544) | 0.2066 (0.1499 to 0.2696) |
| Mean unit current (uA) | 8.0001 (7.8157 to 8.1602) | 8.0008 (7.8190 to 8.1590) |
| DIFF-DAC MSB a over mean unit | 1.0001 (0.9956 to 1.0065) | 1.0007 (0.9954 to 1.0065) |
| DIFF-DAC MSB b over mean unit | 1.0002 (0.9952 to 1.0041) | 1.0004 (0.9954 to 1.0061) |
| Main DAC INL, `inl_lsb` (main LSB) | 0.0091 (0.0047 to 0.0160) | 0.0090 (0.0042 to 0.0204) |
| Main DAC DNL, `dnl_lsb` (main LSB) | 0.0048 (0.0029 to 0.0081) | 0.0049 (0.0027 to 0.0084) |

The merged netlist gives the schematic's unit sigma within 1.3 % (0.2066 against 0.2039 %), well within the 10 % that finding T asks. On the merged netlist the worst seed's unit sigma is 0.270 %, the worst INL 0.0204 main LSB and the worst DNL 0.0084 main LSB. The ten seeds of the CI row give a mean of 0.2171 % on the merged netlist against 0.1957 % on the schematic, a difference that the hundred seeds show to be sampling.

## Model

The `model` bench (`tools/model_bench.py`) is a command bench that runs at every corner with three fixed seeds. At its corner and seed it first simulates the blocks through the bench's own netlist (`tools/model_blocks.py`): a DC run of the bias, the 32 units and the extracted array gives the source and sink current of every unit and of every bit of both DIFF-DAC elements, a `.noise` run of one unit with its bias lines held gives its white floor and flicker corner, the `bias_noise` deck (`benches/bias_noise.sp`, the bias and all 32 units at full-scale and at mid code) gives the bias noise, and the switching deck (`benches/switching.sp`) gives the edge terms. The real-number model then runs in Icarus (`model/murdac_model.sv`): the shaper (`model/murdac_shaper.sv`), `rtl/murdac_select.sv` itself, and a weighted DAC (`model/murdac_dac.sv`) that sums the measured currents of the units and bits that are on and adds noise from a seeded generator. The noise is that of 36 unit shares (32 main units and, per element, the MSB and the LSB group), each with the measured floor and a 1/f part below the measured corner, and a bias term.

The bias term is noise common to every main unit. At code m it reaches the output as 2m - 32 times one unit's share, so it cancels at mid code and is largest at full scale. The block runs take it from the difference between the output noise with all 32 units steered to one side and with 16 to each side, divided by 32. With the quiet bias most of what is left lies between the filters' corners and 20 Hz, where a tone at full scale carries it as sidebands that THD+N counts from about 2 Hz away (design notes, "Bias noise close to the tone"). The block runs therefore fit a floor and a corner that give the measured power from 2 Hz to 20 kHz (`bias_noise_fs_fit_na`, 7 to 8 nA), which overstates the term above 20 Hz (`bias_noise_fs_na`, 2.3 to 3.8 nA over the corners and seeds). The model bench keeps the term on. `--bias-noise 0` on `tools/model_bench.py` leaves it out for a comparison.

The weights file (`weights.txt` in the run folder) holds the currents and both noise terms, and the edge terms file (`edges.txt`) holds six numbers from the switching run:

| Edge term | Unit | Quad |
|---|---|---|
| `quad_loss_main_ns`, `quad_charge_main_fc` | ns, fC | main unit |
| `quad_loss_msb_ns`, `quad_charge_msb_fc` | ns, fC | DIFF-DAC MSB |
| `quad_loss_lsb_ns`, `quad_charge_lsb_fc` | ns, fC | each of the six DIFF-DAC LSB quads |

Every quad that switches at a clock edge adds q0 - tau i_out to the charge of the period that follows, where tau is the loss, q0 the charge and i_out the mean of the settled output before and after the edge. A main quad switches when its thermometer bit changes and a DIFF-DAC quad when its bit changes. Note that the swapper inverts the code of each element between samples, so all 14 DIFF-DAC quads switch whenever D holds still, and about 10 of them at an average edge of the 100-code record. Each output row holds the settled sample (`i_total_ua`), which is unchanged, and the period average (`i_average_ua`), which adds the edge charge over 160 ns. The spectra of the combined output are taken from the period average. Only the record with ideal weights runs without edge terms. The block runs fail when the switching run does not print all six terms (`tests/cases/switching/edges.log`, a made-up log, stands in for it in the tests). The switching run takes each seed's mismatch, so its terms vary a little from seed to seed.

Each record holds 2^16 samples after 4,096 samples of warm-up, with the tone in FFT bin 11 (1049 Hz). `tools/spectrum.py` takes a Hann-windowed FFT and integrates each band. The OBN band is 20 kHz to 3.125 MHz, THD+N is taken over 20 Hz to 20 kHz without the tone's own bins, and 0 dBFS is a sine of 512 uA peak.

The correction integral peaks near 1.2 LSB, beyond the elements' +-0.99 LSB. The main quantizer therefore takes the other adjacent level when the nearest one would carry the integral out of the 7-bit range (`RANGE_AWARE`, the shaper's default). Both quantizers at tt with three seeds (`signoff sim -j 2 signoff/murdac.toml model --corner tt --samples 3`, the range-aware option overridden for the first line, 2026-12-22):

| Main quantizer | `obn_dbfs` | `reduction_db` | `obn_ideal_dbfs` | Clipped, -60 / -6 dBFS | Peak integral, -60 / -6 dBFS (LSB) |
|---|---|---|---|---|---|
| nearest level | -62.71, -61.44, -61.25 | 32.96, 31.90, 31.56 | -62.83 | 654 / 189 | 1.213 / 1.272 |
| range-aware (default) | -64.98, -63.20, -62.91 | 34.94, 33.38, 32.93 | -65.39 | 146 / 3 | 1.184 / 1.120 |

The 146 samples that still clip are those where both adjacent levels leave the range. The 100-code record of the dac bench never reaches the range (peak integral 0.82 LSB), so it is the same with either quantizer. The model then had the fixed mode alone.

`make obn` runs the bench at tt and draws `doc/obn_spectrum.png`, `doc/inband_spectrum.png` and `doc/mode_spectra.png` from its first seed (matplotlib). `make thdn-sweep` runs the block runs and then THD+N from -60 to 0 dBFS in every mode at tt with two seeds, and draws `doc/thdn_sweep.png`. On 2026-12-23 (`signoff sim --out build/thdn_sweep signoff/murdac.toml thdn_sweep --corner tt --samples 2 -j 2`, model with block runs on the schematic blocks and the extracted array, 575 and 554 s of CPU for the two seeds) it gave, seed 1 and seed 2:

| Level (dBFS) | fixed (dB) | rotate (dB) | dwa (dB) |
|---|---|---|---|
| -60 | -46.8, -49.8 | -45.6, -45.7 | -48.3, -50.2 |
| -40 | -67.2, -69.7 | -64.9, -66.1 | -68.5, -70.2 |
| -20 | -69.8, -68.8 | -83.1, -85.2 | -86.1, -88.1 |
| -10 | -71.6, -71.3 | -91.6, -92.8 | -82.7, -83.7 |
| -6 | -68.1, -74.9 | -91.4, -91.9 | -79.0, -79.7 |
| -3 | -66.4, -77.0 | -95.1, -95.4 | -75.6, -76.2 |
| -1 | -68.2, -77.5 | -96.9, -97.6 | -73.8, -74.3 |
| 0 | -68.2, -77.1 | -90.5, -90.9 | -73.0, -73.5 |

Below -30 dBFS THD+N rises about 10 dB for every 10 dB less level, so a fixed floor of noise sets it in every mode. Above it the fixed mode stays near -66 to -77 dB (mismatch), the dwa mode falls back as more quads switch each sample, and the rotate mode reaches -97 dB at -1 dBFS. The -6 dBFS points equal those of the model bench for the same seeds.

The bench plays seven records: the -60 dBFS and the -6 dBFS tone in the fixed, rotate and dwa modes with the block weights, noise and edge terms, and the -60 dBFS tone with ideal weights and no noise, which is the same in every mode. `obn_dbfs` and `reduction_db` are the worst mode's, so the locked OBN rows hold in every mode, and `thdn_db` is the rotate mode's. For each mode the bench also prints `obn_MODE_dbfs`, `thdn_MODE_db`, `am_band_MODE_dbfs` (the noise from 520 to 1710 kHz at -60 dBFS) and `am_spur_MODE_dbfs` (the largest tone there, as the power of its Hann window's main lobe, with its frequency).

The figures below are from the model bench of the clean-clone sign-off run of 2026-12-23 (`signoff run signoff/murdac.toml`, run folder `build/signoff/murdac/spec/model/CORNER_sample_N`, schematic blocks with the extracted array), as the range over its three seeds:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `obn_fixed_dbfs` (dBFS) | -64.53 to -62.79 | -64.28 to -62.23 | -64.65 to -63.13 |
| `obn_rotate_dbfs` (dBFS) | -64.05 to -59.54 | -63.83 to -59.34 | -64.14 to -59.68 |
| `obn_dwa_dbfs` (dBFS) | -64.08 to -59.62 | -63.85 to -59.43 | -64.18 to -59.75 |
| `reduction_db`, worst mode (dB) | 29.44 to 34.11 | 29.22 to 33.89 | 29.59 to 34.21 |
| `thdn_fixed_db` (dB) | -74.95 to -68.07 | -74.92 to -67.94 | -74.82 to -68.16 |
| `thdn_rotate_db` (dB) | -91.88 to -91.37 | -94.03 to -93.23 | -90.33 to -89.85 |
| `thdn_dwa_db` (dB) | -79.67 to -78.90 | -82.90 to -81.78 | -77.94 to -77.47 |
| THD+N of the settled samples, rotate (dB) | -96.19 to -94.88 | -96.73 to -95.22 | -94.68 to -93.67 |
| `am_band_fixed_dbfs`, rotate, dwa (dBFS) | -70.5, -70.0, -70.5 (seed 1) | -70.4, -69.9, -70.4 (seed 1) | -70.6, -70.1, -70.6 (seed 1) |
| `am_spur_fixed_dbfs` (dBFS) | -93.52 to -93.48 | -93.43 to -93.00 | -93.61 to -93.52 |
| `am_spur_rotate_dbfs` (dBFS, at 585.9 kHz) | -79.98 to -76.87 | -79.41 to -76.83 | -80.72 to -76.96 |
| `am_spur_dwa_dbfs` (dBFS) | -93.56 to -93.40 | -93.50 to -93.06 | -93.62 to -93.42 |
| `bias_noise_fs_na` (nA) | 2.70 to 3.19 | 2.31 to 3.12 | 3.44 to 3.85 |
| `obn_main_dbfs`, `obn_ideal_dbfs` (dBFS) | -30.11 to -29.93, -65.39 | -30.13 to -29.93, -65.39 | -30.09 to -29.93, -65.39 |
| Clipped correction codes, -60 and -6 dBFS | 146, 3 | 146, 3 | 146, 3 |

The rotate mode meets the THD+N stretch row at every corner and seed with 9.9 dB to spare at the worst (ff_hot, seed 1). Before the quiet bias the same bench read -77.0 to -78.5 dB in the rotate mode, set by the common bias noise of 71 to 83 nA (design notes, "THD+N short of its stretch row"). What is left is the edge loss of the main quads that change, about 4 dB, and the units' and the bias's noise: the settled samples, without the edge terms, read 94 to 97 dB below the tone. In the dwa mode the number of main quads that switch follows the code, so the edge loss sets THD+N at -77.5 to -82.9 dB, while its settled samples read -97.2 dB at tt, seed 1. The fixed mode is unchanged: 0.19 to 0.22 % unit mismatch is a fixed nonlinearity there.

The OBN stretch row (-60 dBFS) is met in the fixed mode at every corner and seed, and in every mode by seeds 2 and 3, but seed 1 reads -59.34 to -59.75 dBFS in the rotate and dwa modes. Both modes move the units' mismatch out of the audio band, where the DIFF-DAC cannot cancel it, because it is no part of the shaper's error. Near mid code they pass the first spatial harmonic of the unit errors around the ring of 32 into a tone at 195.3 kHz, and seed 1 draws the largest such harmonic of the three. With that harmonic alone removed from seed 1's tt weights, a held model run reads -63.49 dBFS in the rotate mode and -63.51 in the dwa mode (design notes, "OBN stretch row missed by one seed in the rotate and dwa modes"). The binding row (-55 dBFS) holds with 4.3 dB to spare, and `signoff/pending` lists the stretch row.

Rotation moves the mismatch to tones at multiples of 6.25 MHz / 32 = 195.3 kHz, and the third of them, at 585.9 kHz, lies in the AM band at -76.8 to -80.7 dBFS. The fixed and dwa modes put no tone there above -93 dBFS. The datasheet therefore recommends the rotate mode while receiving FM and the fixed or dwa mode while receiving AM.

The `agree` bench (`tools/agree.py`) runs the block runs and the 100-code transient of the dac bench again at tt, plays the same codes through the model with the tt block weights, its edge terms and no noise (`tools/model_play.py`), and prints the worst sample difference with no fit (`agree_lsb`). It also compares the edges. For each of the 100 edges it integrates the transistor output less the settled sample over the period, with the step placed at the switching instant that the dac bench's glitch fit gives (1.20 ns after the clock's falling edge at tt), and takes the model's edge charge from its period average. `agree_edge_fc` is the rms of their difference. Without the shifted step a main LSB step would count 38 fC of delay as charge. `make agree-png` draws `doc/agree_record.png` from its record.

`signoff sim --out build/runs/agree_tt signoff/murdac.toml agree --corner tt` (schematic blocks with the extracted array, 2026-12-22) gave `agree_lsb` = 0.0030 main LSB and `agree_edge_fc` = 3.59 fC, against an rms edge charge of 23.0 fC on the transistors and 24.3 fC in the model (`edge_rms_fc`, `model_edge_rms_fc`, mean difference -0.39 fC). Before the cascodes, with provisional edge terms, the same bench gave 0.0160 main LSB and 24.3 fC against 91.2 fC on the transistors.

`agree_rotate` and `agree_dwa` (`tools/agree.py --mode rotate` and `--mode dwa`) do the same at tt in their mode, on a record of 50 codes from the model's shaper (a -0.2 dBFS tone over one period, `build/record50.txt` of `make all`), with the mode's code player. Each prints `agree_lsb`, `agree_edge_fc`, `error_lsb` and `settle_lsb`, held by rows of the project's own at the limits of `agreement` (0.25), `error_typical` (0.25) and `settling` (0.5). In the clean-clone sign-off run of 2026-12-23 (schematic blocks with the extracted array, model with the tt block weights):

| Bench | `agree_lsb` | `agree_edge_fc` (fC) | `edge_rms_fc`, `model_edge_rms_fc` (fC) | `error_lsb` | `settle_lsb` |
|---|---|---|---|---|---|
| `agree`, fixed, 100 codes | 0.0037 | 3.67 | 22.9, 24.4 | 0.0035 | 0.0027 |
| `agree_rotate`, 50 codes | 0.0047 | 4.29 | 26.5, 29.1 | 0.0021 | 0.0029 |
| `agree_dwa`, 50 codes | 0.0047 | 9.04 | 31.6, 38.9 | 0.0019 | 0.0029 |

In the dwa mode more main quads switch at each edge than in the other modes, and the model's edge charges, one fixed loss per switching quad times the output level, come to 38.9 fC rms against 31.6 fC on the transistors. The model's THD+N in the dwa mode is therefore more likely pessimistic than optimistic, though this one record at tt does not show it for every code.

## Logic and flow

The `logic` bench (`benches/logic.sh`) runs two benches in Icarus. `benches/logic_tb.sv` drives `murdac_select` from the model's shaper over 16,384 samples in 13 segments of 1,260 samples, each in one mode, whose order passes every ordered pair of modes (fixed, rotate, dwa and the unused code 3) once and puts dwa around a reset in mid-record. It injects 168 codes above 32 and checks every output at every sample against the model's reference functions (`model/murdac_reference.svh`): the thermometer code and the units that are on, the overrange flag, and each element's code in its phase (`mismatches`). Within each stretch of dwa between resets and mode changes it also counts the samples at which one unit has been used more than once more than another (`balance_violations`, row `logic_balance` of the project's own, at most 0). `benches/logic_reset_tb.sv` starts with nothing initialised, with the mode input among the driven inputs, and counts every output bit that is X or Z during and after reset. In the clean-clone sign-off run of 2026-12-23 all three figures are 0.

The `flow` bench (`flow/run.sh`) runs `murdac_select` through the stock OpenROAD flow on sky130hd at 6.25 MHz with the slow (`ss_n40C_1v60`) and fast (`ff_n40C_1v95`) Liberty, then times the routed design one corner at a time with a 5 % derate and reports power at the typical corner. The outputs are constrained against the analog latches' falling-edge capture with 2 ns of setup and 1 ns of hold, and the port budgets count from the mean clock arrival at the registers (`flow/murdac_select.sdc`). With the modes the routed logic holds 371 cells in 3,895 um2 (taps and fill not counted), against 218 cells in 2,688 um2 before. Its 87.6 uW includes the clock tree (18.5 uW) and leakage, at an input activity of 0.5 transitions a cycle. The worst setup slack is 75.83 ns and the worst hold slack 0.195 ns (clean-clone sign-off run of 2026-12-23). The worst setup path is an output at the slow corner and the worst hold path an input at the fast corner. Both corners are timed on the flow's one nominal-RC SPEF. The flow's core margin is 4 um (design notes, "Detailed routing stalled at a strap on the core edge").

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a failing one. The results are from the clean-clone CI run of 2026-12-23 at commit 3112ac7.

| Patch | Row that catches it | Result |
|---|---|---|
| `tests/faults/unit_resistor_shorted.patch`: unit 0's sink source trunk run past its resistor to the vssa strap, in the layout script and the schematic, rebuilt by `make gds` | `unit_sink_error` (headroom bench on the extracted main array) | caught, +3,404 to +4,077 % |
| `tests/faults/filter_bypass_stuck.patch`: the bias filters' start-up bypass stuck closed | `bias_noise` | caught, 72.2 to 83.2 nA |
| `tests/faults/swapper_phase_stuck.patch`: the swapper's phase does not toggle | `logic_bench` | caught, 16,220 mismatches |
| `tests/faults/dwa_pointer_short.patch`: the dwa pointer advances by m - 1 | `logic_bench` | caught, 5,965 mismatches |
| `tests/faults/rotate_pointer_stuck.patch`: the rotate pointer never advances | `logic_bench` | caught, 6,573 mismatches |
| `tests/faults/diff_msb_32_devices.patch`: every DIFF-DAC MSB of 32 devices, in the schematic and the layout script, rebuilt by `make gds` | `msb_ratio` of `signoff/murdac_diff_array.toml` | caught, 0.812 to 0.942 |
| `tests/faults/layout_missing_contact.patch`: one contact left out of the array | LVS of `signoff/murdac_diff_array.toml` | caught |
| `tests/faults/unit_source_clustered.patch`: unit 0's 64 source devices in one quadrant of the main array, LVS still matching, rebuilt by `make gds` | `centroid_offset` and `gradient_linear` of `signoff/murdac_unit_array.toml` | caught, 78.1 um and 0.078 % |
| `tests/faults/unit_resistor_short.patch`: unit 18's source strip drawn 89.5 um instead of 90 um, rebuilt by `make gds` | `unit_spread_pct` of `signoff/murdac_unit_array.toml` | caught, 0.436 % at ss_cold |

With 32 devices the MSB carries 6.81 uA (source) and 7.52 uA (sink) at tt instead of 8.10 and 8.08 uA, and LVS still matches. The fault was first aimed at `obn_reduction`, which the model bench reads from the block runs on the extracted array. A sign-off run applies each fault with one job, and with the three modes the model bench's nine corners and seeds took 30 minutes of wall time in series in the first clean-clone run of 2026-12-23 (26 minutes of CPU), about half of the run, where `msb_ratio` catches the same patch in seconds. On that run it failed `obn_reduction` as before; on 2026-12-22 the model bench on a patched copy (`signoff sim signoff/murdac.toml model --corner CORNER --samples 3`) gave a reduction of 18.40 dB at tt, 20.01 dB at ss_cold and 17.02 dB at ff_hot, worst of three seeds, and a combined OBN of -48.4, -50.0 and -46.9 dBFS. At ss_cold the MSB loses least, because the resistors are high there and take a larger share of the gate drive, and the reduction stays just above 20 dB.

The resistor fault was aimed at `output_noise` until the noise bench was made shorter; the noise bench ran again at every corner under it. With the resistor shorted the sink draws 35 to 42 times a unit's current, which the headroom bench's DC run shows.

## Long mismatch run

The run below is of 2026-12-22, on the schematic units before the main array was drawn. The same run on the merged netlist of the drawn array is under "Unit mismatch on the merged netlist" above.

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

`crossings/crossings.toml` holds four once-off corners outside `signoff/`, with the same blocks and the extracted array: ss at 1.62 V and 85 C (`ss_hot`, passives high), ff at 1.62 V and 85 C (`ff_low`, passives low), and passives against the transistors (`ss_passive_low`: ss, 1.62 V, -40 C, passives low; `ff_passive_high`: ff, 1.98 V, 85 C, passives high). `make crossings` runs the headroom, switching, noise, array, startup and bias_noise benches there, and `make crossing-dac CORNER=NAME` the dac bench. The figures below are from those benches with the cascoded cells on 2026-12-22 (`signoff sim --out build/runs/BENCH_CORNER crossings/crossings.toml BENCH --corner CORNER`), except `msb_ratio`, which is from the array runs of 2026-12-21 (the array and its bench did not change). No block stopped working and no row was missed. The bias was filtered after these runs, which moved vbnc and the margins; the bias figures of the present cells at the crossings are in Quiet bias, above, and the noise figures in the design notes ("Noise bench operating point at the ss_hot crossing").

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

In these runs the least saturation margin was that of the sink cascode at ss_hot (26 mV), where the slow devices are hot and the passives high; the sink cascode's gate copy now stands on 63 kOhm, and the least margin is 0.062 V there. The noise bench's operating point at ss_hot then settled with the latches in other states than its node sets, so the ss_hot noise figure in the table is from a copy of the bench that adds `.options noopiter`. The present noise bench loads its code with a clock edge and needs no option (1.380 nA at ss_hot). The dac bench ran at ss_passive_low, where the make-before-break margin is least, and at ss_hot, the slowest devices with the hottest junctions.

## Tied bit

`make tied-bit` copies the project, applies `tests/faults/unit31_bit_tied.patch` (unit 31's latch reads vssa in place of therm31) and runs the dac bench at ss_cold. On 2026-12-21 it gave `error_lsb` = 0.967 main LSB, so `error_every_corner` (0.5) failed as it must. On the cascoded cells, with the patch regenerated for them, it gave 0.971 main LSB at ss_cold on 2026-12-23 (`make tied-bit`, run folder `build/tied_bit`, schematic blocks with the extracted array, 907 s of CPU), and the row failed again. That run was before the quiet bias, which does not touch the latch or the unit's switches; it was not run again after it.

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

The second case measures what one switching quad costs at full-scale output. Two copies run side by side, one held at +512 uA and one at -512 uA, each with its own bias, kit clock buffer, 100 Ohm loads and 1 pF on each output. In each copy a main unit (unit 0 of the extracted main array with its `murdac_unit_switch`, the array's other drains held at mid supply), the DIFF-DAC MSB (a6) and an LSB (a0) of the extracted DIFF-DAC array switch in turn through their own latch and driver, at 410 and 570 ns, 730 and 890 ns, and 1050 and 1210 ns. The other DIFF-DAC bits are held through their own `murdac_unit_switch` with fixed gates, and an ideal current between the outputs holds the rest of the code, so that the quad's full-scale state reads 511.9 to 512.0 uA. The held units are ideal, so the kick of a switching quad on vbp and vbn reaches its own source and the array of its copy, but no other unit.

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

The measured windows run with `trtol=1`, `reltol=1e-4` and KLU, and the clock edges that no figure reads run at ngspice's default `trtol` with a 2 ns step ceiling throughout (design notes, "Switching deck CPU time"). A 10 ps ceiling on the two extracted arrays would take tens of minutes, and the tight settings kept the one-cell figures within 1 % of the 10 ps run. A corner took 63 to 90 s of CPU in the clean-clone CI run of 2026-12-23 at commit 5bca9a0. Node a is read inside each cell, on its cascode's drain.

## Quad switch mismatch

`benches/quad_mismatch.sp` holds one unit with both gates high and its outputs at mid supply, so that each pair of switches shares its bias, and prints the threshold difference of the source-side pair (`source_dvth_mv`, xsap less xsan) and of the sink-side pair (`sink_dvth_mv`, xsbn less xsbp) from a DC run with mismatch on. It is a once-off run outside CI (`make quad-mismatch`). With no mismatch both differences are exactly zero. `signoff sim --out build/signoff/quad_mismatch_ss_cold_100 signoff/murdac.toml quad_mismatch --corner ss_cold --samples 100` gave the figures below (2026-12-22, schematic unit, fixed seeds 1 to 100).

| Pair | Sigma (mV) | Mean (mV) | Range (mV) |
|---|---|---|---|
| Source side, 8 / 0.15 um lvt, body at vssa (before the cascodes) | 7.41 | -0.69 | -19.7 to 16.4 |
| Sink side, 4 / 0.15 um lvt (before the cascodes) | 10.2 | 1.76 | -28.3 to 30.1 |
| Source side, 2 / 0.15 um lvt, body tied to the output | 14.3 | | -28.0 to 37.3 |
| Sink side, 1 / 0.15 um lvt | 20.7 | | -58.7 to 59.1 |

The last two rows are from `make quad-mismatch` on the present cells (2026-12-22, fixed seeds 1 to 100, run folder `build/signoff/murdac.sim.quad_mismatch`). Three sigma of the source-side pair, 42.9 mV, is what the make-before-break margin must exceed. The sink-side pair has no such margin to keep: its switches' source is node b, which follows their gates down until one of them carries the sink's current (design notes).
