Design review
=============

The plan was reviewed before design work began, by reviewers who had only the
specification and the plan. Each finding below was worked by hand or with a
short model of the signal path. The table keeps the failing case, its
severity, what was changed, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS unit source cannot be biased at ss_cold. pfet_01v8 at 8 uA
       needs V_SG = 1.46 V at W/L = 2, so vbp would have to be negative. A
       gain-and-offset fit hides the starved current.
     - Serious
     - The source is 64 devices of 0.86/1.1 um (W/L 50) with 0.17 V on its
       res_high_po, so V_SG is about 1.13 V and vbp 0.30 V at ss_cold
       (``headroom`` bench, schematic).
       The bias pull-down of the source replica is an undegenerated NMOS with
       L = 4 um.
     - ``headroom`` bench at every corner (vbp and one unit's currents), and
       ``fullscale_ua`` printed by the ``dac`` bench at every corner.
   * - 2
     - A DIFF-DAC drawn with a summed-width device has a different threshold
       and effective width from the main unit, so its gain is about 10 %
       high and the OBN rows fail. A schematic with one wide device per bit
       would not show it.
     - Serious
     - Every main source and every DIFF-DAC bit is the kit device at the unit
       geometry with ``m = N mult = N``. The MSB has 64 of them on its own
       resistor, like a main unit.
     - ``mismatch`` bench, ``msb_ratio_a`` and ``msb_ratio_b`` on the
       schematic at tt, the ``array`` bench's ``msb_ratio`` on the
       extracted array at every corner, and the ``model`` bench, whose block
       runs read every bit of the extracted array. The planted fault
       ``tests/faults/diff_msb_32_devices.patch`` (each MSB of 32 devices,
       drawn and in the schematic) must fail ``msb_ratio`` of the array's
       configuration. It failed ``obn_reduction`` too, until that nine-run
       model fault was moved to the array's bench of seconds.
   * - 3
     - The kit's nfet flicker noise is strong. A 10 um2 sink with g_m R of 3
       gives 0.54 nA at the output, and 32 of them exceed 1.9 nA.
     - Serious
     - Sink gate area 102 um2 (64 devices of 1.0/1.6 um) with 0.35 V on
       44 kOhm, source gate area 61 um2 with 0.17 V on 21 kOhm.
     - ``noise`` bench at every corner, which also prints the flicker noise
       of one sink and one source.
   * - 4
     - A unit sink drawn at a quarter length raises its mismatch, but the
       unit figure stays under 0.5 %, so that planted fault could never be
       caught.
     - Serious
     - The planted circuit fault shorts the unit's degeneration resistor,
       which moves the output noise row.
     - ``[[fault]]`` entry ``tests/faults/unit_resistor_shorted.patch``,
       which the ``output_noise`` row catches at every corner.
   * - 5
     - The correction integrator peaks near 1.3 LSB, beyond the element
       range of 0.99 LSB, so some samples clip.
     - Minor
     - D saturates at 0 and 127. The main quantizer takes the other
       adjacent level when the nearest one would carry the integral out of
       range, which cuts the clipped samples of a -60 dBFS record from
       1.0 % to 0.22 % (design notes).
     - The ``model`` bench prints ``peak_integral_lsb_m60``,
       ``clipped_samples_m60`` and the same for -6 dBFS, with every OBN
       figure, for each corner and seed. The record run prints ``peak_s``
       and ``clipped_samples``.
   * - 6
     - A -3 dBFS record never reaches the end codes, so the end units never
       toggle and the full output swing is never sampled.
     - Minor
     - The record is driven at -0.4 dBFS, the level nearest -0.5 dBFS at
       which it contains m = 0 and m = 32. The bench prints the lowest and
       highest m and the largest step of D.
     - ``dac`` bench (``record_m_min``, ``record_m_max``,
       ``record_max_step_d``) and the model record test. ``make tied-bit``
       runs the ``dac`` bench at ss_cold with unit 31's bit tied off, and
       ``error_every_corner`` must fail (README).
   * - 7
     - At a 60 % crossing point both switches are off for most of each edge
       and node A rises toward the source's saturation limit.
     - Minor
     - The driver is specified as make-before-break at the switch's real
       threshold.
     - ``switching`` bench, run once at ss_cold and at ss, 1.62 V, 85 C
       outside CI.
   * - 8
     - The CPU estimate was for a netlist CI never runs. With the array
       extracted, the dac transient has about 2,100 devices.
     - Minor
     - The budget is 15 minutes a corner on one thread.
     - CPU time of the ``dac`` bench with the extracted array at every
       corner and of the whole CI run, recorded in the README.
   * - 9
     - Without element rotation in the main path, THD+N at -6 dBFS misses
       its -80 dB stretch row.
     - Minor
     - None within the specification, which gives the logic one job. The
       row is a stretch row.
     - ``thdn_db`` of the ``model`` bench for each corner and seed
       (-67.1 to -72.2 dB, listed in ``signoff/pending``).

Review of the first circuit
---------------------------

The first transistor-level circuit was reviewed once it signed off on its
schematic. The dac, noise and mismatch benches were rerun and the dac
waveforms read edge by edge. The table keeps the four findings in the same
form as above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - At full scale the differential output falls by 74 % at tt and 85 % at
       ff_hot for about 1 ns after every falling clock edge, because the
       driver keeps both switches of a quad fully on for 2 to 3 ns and so
       ties outp to outn. No row sees it, since the sample is read 78 ns
       later.
     - Serious
     - Each falling gate waits for a high-tripping buffered copy of the
       other gate, then falls through a short 3 um pair. The charge missing
       per edge at tt fell from 0.434 to 0.154 ns with the array's schematic
       and from 0.514 to 0.261 ns on the extracted array (``dac`` bench).
       A tenth, the aim, was not reached,
       because the charge of the switched nodes through the 100 Ohm loads
       alone gives about 0.06 ns (design notes).
     - ``glitch_ns`` and ``glitch_resid_fc`` printed by the ``dac`` bench at
       every corner, and ``overlap_ns`` by the ``switching`` bench (README).
   * - B
     - The bias is not cascoded. The unit current is 7.83 uA at ss_cold and
       8.31 uA at ff_hot for an 8 uA reference, and the fitted gain runs from
       0.974 to 1.040.
     - Serious
     - Low-voltage cascodes hold both drains of the reference mirror near
       0.18 V, which fits the 0.3 V of vbp at ss_cold, and cascoded replicas
       put their drains near the unit's.
     - ``headroom`` bench at every corner (``unit_p_err_pct``,
       ``unit_n_err_pct`` against the current that enters the iref pin), and
       the ``startup`` bench from a supply ramp at every corner.
   * - C
     - The noise bench sets 46 latch states by ``.nodeset`` but runs on if
       they did not take, so it could report the noise of another code.
     - Minor
     - The bench stops with an error when the mid-code current exceeds 1 uA.
     - ``noise`` bench at every corner. With one latch state flipped on a
       copy, the run printed -32.4 uA and ended with that error.
   * - D
     - ``power_mw`` is VDDA's power while murdac_select runs in Icarus, so
       the logic's power is in no figure.
     - Minor
     - The flow reports the routed logic's power at 6.25 MHz, and the
       datasheet gives the analog power, the logic's and their sum.
     - ``logic_power_uw`` printed by the ``flow`` bench (typical Liberty,
       clock tree and leakage included).

Review of the drawn array, the model, the logic and the flow
------------------------------------------------------------

The landed design with its drawn DIFF-DAC array, model, agreement, logic and
flow benches was reviewed once both configurations signed off. The dac
waveforms were read edge by edge at every corner against the 100-code record,
and the noise densities were integrated with A-weighting. The table keeps
the five findings in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E
     - Every quad that switches takes charge from the output in proportion
       to the output level, because its nodes a and b move by 100 Ohm times
       the output current and about 55 fF of spread drains and wiring moves
       with them. At full scale the output dips by a median 41 % at tt after
       every edge, and ``glitch_ns`` reads 0.24 to 0.28 ns.
     - Serious
     - A cascode between each source's and each sink's spread drains and
       its quad, in ``murdac_unit`` and in ``murdac_diff_switch``, with
       gates from ``murdac_bias``. The source-side switches sit in a p-well
       tied to their output and the sink-side switches are 1 um. The main
       quad's loss fell from 0.0188 to 0.0063 ns at tt, and ``glitch_ns``
       from 0.261 to 0.066 ns. The 0.001 ns aim is not met (design notes).
     - ``quad_loss_main``, ``quad_loss_msb`` and ``quad_loss_lsb`` stretch rows of
       the ``switching`` bench, listed in ``signoff/pending``, with
       ``quad_charge_*_fc``, and ``glitch_ns`` and ``dip_pct`` of the
       ``dac`` bench at every corner (README).
   * - F
     - At ss the gates cross below the source-side switch's threshold toward
       the higher output of a full-scale record, so a quad hands over
       break-before-make (-21 mV at ss_cold and ss_passive_low).
     - Serious
     - The p-well tied to the output removes the switch's body bias. The
       margin at full scale is about 51 mV at ss_cold against three sigma
       of 42.9 mV for the source-side pair.
     - ``mbb_margin_mv`` and ``node_excursion_mv`` of the ``switching``
       bench at every corner and crossing, and the pair's sigma from
       ``make quad-mismatch`` (100 seeds, run once).
   * - G
     - The model leaves out the bias noise, which reaches every unit alike
       and does not cancel away from mid code.
     - Minor
     - The model bench runs ``.noise`` at full-scale and mid code and adds
       the difference as a term common to every unit times the signed code.
       The model also adds each switching quad's edge charge to the
       sample's period average.
     - ``bias_noise_fs_na`` and ``thdn_db`` of the ``model`` bench, THD+N
       without the bias term run once (README), and ``agree_edge_fc`` of
       the ``agree`` bench.
   * - H
     - The datasheet carries no dynamic range, A-weighted noise, INL or
       DNL.
     - Minor
     - The noise bench prints ``noise_a_na`` and ``dr_a_db`` from its own
       density, and the mismatch bench the INL and DNL of the 33 levels.
     - ``noise`` bench at every corner, ``mismatch`` bench with 10 seeds in
       sign-off and 100 seeds once (README), and the known-answer decks of
       ``tests/test_bench_figures.py``.
   * - I
     - The bench reference had 10 MOhm across it, so 8.08 to 8.13 uA entered
       iref and the full scale read 516 to 521 uA before the fit.
     - Minor
     - The benches feed 8 uA into iref with no shunt.
     - ``iref_ua`` of the ``headroom`` bench and ``fullscale_ua`` of the
       ``dac`` bench at every corner (README).

Review of the plan for the modes, a drawn main array and the output stage
-------------------------------------------------------------------------

The plan's section beyond the specification was read against the landed
cascoded design, and the cascoded landing itself was reviewed with a
clean-clone CI run. Findings J to L concern the modes and the drawn main
array, M to R the cascoded landing, and S to W the plan for a quiet bias, the
main array and the output stage. The output stage is not built yet, so rows
U and V are open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J
     - Moving the unit mismatch out of band spends the OBN margin. The fixed
       mode's worst combined OBN was -62.2 dBFS, and a mode that shapes or
       rotates 0.2 % of unit mismatch adds about -65 dBFS, close to the
       -60 dBFS stretch row.
     - Serious
     - The model bench runs every mode, and ``obn_dbfs`` and
       ``reduction_db`` are the worst mode's, so the locked OBN rows hold in
       every mode. The drawn main array holds its systematic unit spread to
       0.1 % and prints its mean unit against the DIFF-DAC MSB, with its
       supply straps in the bench.
     - ``obn_fixed_dbfs``, ``obn_rotate_dbfs`` and ``obn_dwa_dbfs`` of the
       ``model`` bench at every corner and seed, and the ``obn`` and
       ``obn_stretch`` rows; ``unit_spread_pct`` and ``main_over_msb`` of
       ``signoff/murdac_unit_array.toml`` at every corner.
   * - K
     - Two agreement transients in one bench would run past its time-out
       once the main array is drawn.
     - Serious
     - ``agree`` keeps the fixed mode and the locked row. ``agree_rotate``
       and ``agree_dwa`` each play a record of 50 codes in their mode, so the
       three run side by side.
     - ``agreement_rotate``, ``error_rotate``, ``settling_rotate`` and the
       same rows for dwa, at tt.
   * - L
     - The extracted netlist cannot see where a unit's devices are placed,
       so a unit drawn in one corner of an array would pass every bench.
     - Serious
     - ``tools/gradient.py`` reads every MOS device's place and nets from
       the GDS and prints each main unit's centroid offset and its error
       under a linear and a radial gradient, and the DIFF-DAC bits' beside
       them.
     - ``centroid_offset``, ``gradient_linear`` and ``gradient_quadratic``
       of ``signoff/murdac_unit_array.toml``, and the planted fault
       ``unit_source_clustered.patch``, which both placement rows catch
       while LVS matches.
   * - M
     - The bias noise common to every unit (76 to 83 nA rms at full scale)
       caps THD+N near -78.6 dB in any mode that moves the unit mismatch
       out of band.
     - Serious
     - Each of vbp, vbn, vbpc and vbnc reaches the units through a
       pseudo-resistor of about 20 GOhm whose gate reference tracks its
       line, with MIM on vbp and vbn, and a bypass that the ``settle`` pin
       closes during start-up. The corners are 0.7 to 1.6 Hz on vbp and vbn
       and 9 to 20 Hz on the cascode lines, and the common term is 2.7 to
       3.7 nA at full scale.
     - ``bias_noise`` row (``bias_noise_fs_na`` at most 10 nA) at every
       corner, the planted fault ``filter_bypass_stuck.patch``, and
       ``thdn_db`` of the ``model`` bench.
   * - N
     - Data-weighted averaging switches about 22 main quads per sample in a
       number that follows the code, so the handover loss per quad becomes
       distortion.
     - Serious
     - Three selection modes, chosen by band: fixed, rotate (the pointer
       steps by one) and dwa. THD+N is judged on the rotate mode.
     - ``logic_bench`` and ``logic_balance`` rows with the two pointer
       faults, and each mode's THD+N, OBN, AM-band noise and largest AM
       tone from the ``model`` bench.
   * - O
     - A new user met the two commands 320 lines down the README.
     - Minor
     - The README opens with the design, the results and the commands, and
       the bench records moved to ``doc/verification.md``.
     - Reading the README.
   * - P
     - The noise bench's operating point depended on where gmin stepping
       left the latches. At ss_hot it settled in other states than its node
       sets, and a latch left at its balance point also gives about zero
       current, so the mid-code check could not see it.
     - Minor
     - The bench clocks mid code into the latches with one edge in a short
       transient, writes every node voltage, and starts the operating point
       of its ``.noise`` run from there. It prints the code that every latch
       holds and stops on any other.
     - ``output_noise`` row at every corner, with ``latch_errors``,
       ``main_units_on``, ``diffa_code`` and ``diffb_code`` printed, and the
       noise bench at every crossing.
   * - Q
     - The ``headroom`` and ``startup`` benches carried no rows, so sign-off
       never ran them.
     - Minor
     - Rows of the project's own: ``margin_v`` at least 0.05 V,
       ``unit_p_err_pct`` and ``unit_n_err_pct`` within 1 %, ``startup_ua``
       within 1 % of 8 uA.
     - ``headroom_margin``, ``unit_source_error``, ``unit_sink_error`` and
       ``startup_current`` at every corner, and the planted fault
       ``unit_resistor_shorted.patch`` on ``unit_sink_error``.
   * - R
     - The tied-bit patch had not been run on the cascoded cells.
     - Minor
     - ``make tied-bit`` was run on the cascoded cells: ``error_lsb`` of
       0.971 main LSB at ss_cold, so ``error_every_corner`` fails as it must.
     - ``make tied-bit`` (once, outside CI).
   * - S
     - Degenerating the reference mirrors does not fit under vbp at
       ss_cold, and the replicas' own noise alone gives 13 to 15 nA at full
       scale.
     - Serious
     - The filters remove the mirrors', the replicas' and the reference's
       noise together.
     - ``bias_noise`` row at every corner.
   * - T
     - A merged extraction of the main array written with ``m`` alone would
       carry one small device's mismatch, eight times the unit's.
     - Serious
     - ``scripts/merge_extraction.py`` writes each unit's 64 devices as one
       instance with ``m = 64`` and ``mult = 64``, named after its schematic
       device, and signoff takes it with ``extracted``.
     - The 100-seed mismatch run on the merged netlist against the
       schematic's (Murdac verification, "Drawn main array") and the
       ``unit_mismatch`` row on the merged netlist in CI.
   * - U
     - A THD+N row on the output stage would measure the DAC's record, not
       the stage.
     - Serious
     - Not built. It belongs to the output stage.
     - Open, listed in ``signoff/pending``.
   * - V
     - A class-A output stage would take the total power past 1.4 mW.
     - Serious
     - Not built. It belongs to the output stage.
     - Open, listed in ``signoff/pending``.
   * - W
     - The CI run grew to 141 to 230 minutes of CPU. The noise bench took up
       to 12 minutes a corner and 2.6 GB, and the resistor fault reran it at
       every corner.
     - Serious
     - The resistor fault is aimed at the ``headroom`` bench. The noise
       bench loads its code instead of stepping gmin through 46 node sets,
       and asks for no per-device summary, which held 1.2 GB. The mode
       benches play 50 codes. The half-MSB fault runs the array's bench,
       not the model bench in series at three corners and three seeds.
     - The README's CPU table from one clean-clone run.
