Design notes
============

Each note records a design failure met while building Murdac, its cause and
its fix. Figures name the run that made them.

Source-side switch starved at ss_cold
-------------------------------------

An 8 uA unit current did not pass a 4 um source-side switch at ss_cold. In a
DC sweep of nfet_01v8_lvt at ss, 1.62 V, -40 C, with its source at 0.84 V and
its gate at VDDA, a 4 um by 0.15 um device needed 0.37 V across it to carry
8 uA, and a 2 um device 1.2 V, which pushes the PMOS source out of
saturation.

The cause is body effect. The switch's body is at ground, 0.84 V below its
source, which lifts its threshold to 0.82 V while its gate sees only 0.78 V.
The device then conducts in weak inversion and only through drain-induced
barrier lowering at high drain voltage.

The source-side switches are now 8 um wide and need 35 mV at ss_cold (same
sweep). The sink-side switches can pull their source lower and stay at 4 um.

Bias mirror off by 5 % over the corners
---------------------------------------

With a reference mirror of the sink's own 1.0/1.6 um devices, the unit
current in the ``headroom`` bench (schematic) was 7.61 uA at ss_cold and
8.45 uA at ff_hot. The mirror output drives the diode-connected source
replica, whose gate (vbp) moves from 0.31 V at ss_cold to 0.94 V at ff_hot,
while the reference device sits at its own V_GS. The short channel turned that
drain difference into current.

A reference pair of 40 devices of 1.0/4 um gave 7.83 uA at ss_cold and
8.31 uA at ff_hot in the same bench. The bias is now cascoded, which holds
both drains of the reference mirror at the same voltage and the replicas'
drains near the unit's, and the unit current is within 0.3 % of the reference
at every corner.

Record short of the lowest code
-------------------------------

At -0.5 dBFS the model's 100-code record reached m = 32 but not m = 0 (its
lowest code was 1), so unit 0 would never have been switched off. At
-0.4 dBFS the record contains both ends (``make`` record run, lowest m 0,
highest m 32, largest step of D 58, no clipped samples), and the record is
now driven at that level.

Crossing point lost to latch skew
---------------------------------

A skewed inverter pair (wide PMOS, narrow NMOS) was tried first as the switch
driver. In the ``switching`` bench at ss_cold its crossing fell to 1.02 V,
because the latch's complementary outputs arrive tens of picoseconds apart and
the pair has no way to wait for the other gate. A DC sweep of one unit with
both switch gates tied together showed node a running away below about
1.54 V at ss_cold and 1.52 V at tt, so that crossing left both switches off.

The driver became a cross-coupled pair in which a gate can fall only once
the other gate is nearly at VDDA. Its crossing was 1.79 V at tt, 1.60 V at
ss_cold and 1.62 V at ss, 1.62 V, 85 C, and node a moved by at most 17 mV
(``switching`` bench, schematic). Its slow fall later proved too long, see
the note on the output dip.

Latch outputs 30 ps apart
-------------------------

In a first latch the second slave write driver was chained behind the first,
and the charge shared when the slave opened delayed qb by about 30 ps. Each
write driver is now fed from a master node that no write gate touches, and
the skew is at most 11 ps at every corner (``switching`` bench, schematic).

Output dip at every falling clock edge
--------------------------------------

The ``dac`` bench waveform at tt (schematic) showed the differential output
collapsing toward zero for about 1 ns after every falling clock edge, by up to
74 % at full scale, and recovering well before the sample was read. The dip
scales with the output, so it is a shunt between outp and outn rather than a
lost current. The cause was the make-before-break overlap of the first
driver. Its pull-downs were 1 um long, so while a bit changed both switches of
each side stayed fully on for the 2 to 3 ns of the slow falling gate and tied
outp to outn, and the DIFF-DAC changes most of its 14 bits every sample. The
post step now prints ``glitch_ns``, the charge missing per edge over the
output level, which was 0.434 ns at tt (``signoff sim signoff/murdac.toml dac
--corner tt``, schematic array, first driver).

The driver now holds each falling gate until a buffered copy of the other
gate, which trips high, has seen it rise, and then pulls it down through a
short 3 um pair. ``glitch_ns`` fell to 0.154 ns at tt, 0.086 ns at ss_cold and
0.181 ns at ff_hot (``dac`` bench, schematic array). The target of a tenth of
the first figure was not reached, see the next note.

Glitch floor set by the switched nodes
--------------------------------------

A one-off deck with the 14 DIFF-DAC quads, the array and the 100 Ohm loads,
every bit toggling, was driven by ideal 100 ps gate ramps that cross at
VDDA/2, so that no overlap was left at all. It still gave 0.057 to 0.060 ns,
and 0.023 ns with ideal current sources in place of the array (schematic, the
deck is not kept in the project). When a bit changes side, its nodes a and b
move by the output voltage difference, and the charge of their capacitance is
drawn through the loads. That charge scales with the output, so a faster
driver alone cannot reach 0.044 ns with these loads.

The switch threshold also moves against VDDA over the corners. It is 98 % of
VDDA at ss_cold but 87 % at tt and 78 % at ff_hot (``switching`` bench), so a
buffer referred to VDDA that is timed for ss_cold leaves about 65 ps of
overlap at tt and ff_hot.

Threshold copy too slow
-----------------------

A driver that copied the switch threshold was tried first. An lvt source
follower on the rising gate fed an inverter near VDDA/2 with a keeper. Its
overlap was 0.19 ns at tt and 1.1 ns at ss_cold (``switching`` bench), because
the follower charges the inverter only weakly near the top of the swing. The
driver uses the VDDA-referred buffer instead.

Gate crossing under the switch threshold at ss_cold
---------------------------------------------------

With a 0.42 um hold device, 2 um pull-downs and a 1 um sensing PMOS, the gates
crossed at 1.589 V at ss_cold, just under the switch threshold of 1.592 V
(``switching`` bench). A 2 um sensing PMOS, a 1 um hold device and 3 um
pull-downs raised the crossing to 1.597 V. A faster buffer gave 32 ps of
overlap at tt but left both switches off for 40 ps at ss_cold.

Sink replica drain far from the unit's
--------------------------------------

The first cascoded bias had its mirror drains at 0.14 V, mirror cascodes of
W/L 80 at L = 0.5 um and the source replica's cascode gate at vssa. The sink
current was 0.48 % low at ss_cold and 0.45 % high at ff_hot (``headroom``
bench), because the mirror drains were 3.5 mV apart and the source replica's
drain sat 0.3 V below the drain of the replica that feeds the sink. The mirror
drains now sit at 0.18 V, the cascodes have L = 2 um, and the source replica's
cascode gate is the mirror's drain node. The worst error is now 0.27 %.

Device cells drawn empty
------------------------

In the first cut of the array's layout script every kit device cell came out
of ``gds write`` with no shapes, so LVS found no device. The script had
defined its own ``snap`` and ``port`` procedures, which replace the Magic
commands of those names that the kit's generators call. The script's helpers
now have other names.

Vias without a cut
------------------

Once the devices were drawn, LVS still found the upper resistor heads open.
Magic wrote no via1 cut where the edges of a via area had been rounded to the
5 nm grid one by one and the area came out an odd number of steps tall,
because the centred cut of such an area falls between grid points. Every via
is now centred on the grid before its area is drawn.

Devices too far from a tap
--------------------------

With a tap ring only, Magic's rules LU.2 and LU.3 failed on the devices in
the middle of each array, which lay up to 20 um from the ring. Each array now
has a tap column between its columns 8 and 9, joined to the ring by li. It
splits the array at its centre, so the common-centroid pattern keeps its
symmetry.

Correction code clipped by the nearest main level
-------------------------------------------------

With the main quantizer taking the nearest of the 33 levels, the integral of
the shaper's error peaked at 1.21 LSB with a -60 dBFS tone and 1.27 LSB at
-6 dBFS, beyond the elements' +-0.99 LSB, and 654 of 65,536 samples (1.0 %)
clipped at -60 dBFS. The ideal record then gave -62.8 dBFS of combined OBN
(``model`` bench, tt, three seeds, ideal weights). The main quantizer now
takes the other adjacent level when the nearest one would carry the integral
out of the 7-bit range and the other keeps it nearer zero. The same record
then clips 146 samples, where both levels leave the range, and gives
-65.4 dBFS. The 100-code record of the dac bench never reaches the range
(peak integral 0.82 LSB), so it is the same with both quantizers.

Model tops never reset
----------------------

The first model tops held reset low from time zero. A reset that is low from
the start makes no falling edge, so ``murdac_select`` left ``diff_previous``
unknown, and the first row of an ideal playback read -0.25 uA. The logic
bench met the same fault: its swapper phase stayed unknown and every sample
ran the even branch (8,107 mismatches). Every top now drives reset high,
then low across a rising clock edge, then high.

Slow noise generator
--------------------

The first noise generator updated all 16 of its 1/f lowpass stages at every
sample, and a record with noise took 36 s of Icarus time against 5 s without.
Each stage is now updated at 50 to 100 times its pole frequency and held in
between, and the record takes 9.7 s.

Icarus miscounts an XOR
-----------------------

In Icarus 13, ``$countones(a ^ b)`` returned 7 for two equal 6-bit values,
while ``$countones`` of a variable was right. The logic bench counts the
thermometer bits one by one. The model's weighted DAC met it again with part
selects, where ``$countones(a[5:0] ^ b[5:0])`` gave 12 for two codes one bit
apart, so it stores every XOR in a variable before it counts.

Hold repairs from port budgets
------------------------------

In the first flow run the input delays were counted from the clock port,
while the registers' clock arrives 0.48 to 0.53 ns later through the tree, so
the flow added 76 repair buffers (741 um2) to hold a 0.15 ns minimum input delay.
The SDC now counts the port budgets from the mean clock arrival at the
registers, re-read after the tree is built, and the flow adds 69 (671 um2).

Detailed routing stalled at a strap on the core edge
----------------------------------------------------

With the mode input and its first arc decoder, the ``flow`` bench took 8 min
52 s of wall time and 15.5 min of CPU on two cores (``signoff sim --out
build/runs/flow_tt signoff/murdac.toml flow --corner tt``), where the bench's
script (``bash flow/run.sh``) takes 91 s and 2.0 min on the logic without
modes. The detailed router spent 7.5 min on nine spacing errors, all on met3
at x = 97.14 um between VSS and pin nets entering from the right edge, and
cleared them only at its 30th iteration. The larger logic had widened the die
to 98.1 um, which put the right-most met4 strap of the power grid at the
core's right edge, about 1 um from the pins, and the strap's via stack left
the met3 pin wires beside it no room.

The flow now keeps 4 um between the core and the die (``CORE_MARGIN``). The
same logic then ran through the script in 166 s of wall time, the router's
last error cleared at its fifth iteration. The arc decoder is also smaller
now, with a threshold from the pointer and one from the end of the arc in
place of a subtraction for each unit (481 cells before, 371 after, in the same
flow), and the flow takes 163 s of wall time and 3.8 min of CPU (same
command).

THD+N short of its stretch row
------------------------------

THD+N at -6 dBFS reads -67.1 to -72.2 dB over tt, ss_cold and ff_hot with
three seeds each (``model`` bench), against the stretch row's -80 dB. The
unit currents of each seed spread by 0.19 to 0.22 % (sigma over mean), and
with no element rotation in the main path each unit always carries the same
part of the signal, so the thermometer DAC is a fixed nonlinearity. The
DIFF-DAC does not see this error, because it is not part of the shaper's
error. No change within the specification removes it. A rotation mode in
``murdac_select`` is the extension that would.

The stretch row is now judged on the rotate mode, which moves the mismatch
out of the audio band, and it still misses. At tt with three seeds
(``signoff sim --out build/runs/model_tt signoff/murdac.toml model --corner tt
--samples 3 -j 2``, model with the block weights, edge terms and bias noise)
the rotate mode reads -78.1, -78.0 and -77.0 dB, and the same bench reads
-76.5 to -77.7 dB at ss_cold and -77.4 to -78.5 dB at ff_hot. The common
bias noise, 71 to 83 nA rms at full scale over the corners, sets it. The same seeds with ``--bias-noise 0`` read
-92.1, -92.4 and -92.4 dB, and the settled samples without the edge terms
-98.6 to -98.8 dB, so the rotate mode meets the row once the bias is quiet
(architecture, "Quiet bias"). The dwa mode reads -75.1 to -75.6 dB with the
bias noise and -78.9 to -79.3 dB without it, and its settled samples -103.7
to -104.2 dB, because in dwa the number of main quads that switch at each
sample follows the code, and each loses about 0.0065 ns of the output level.

With the quiet bias (the bias line filters, see "Cascode gate lines past the
bias filter" and the notes after it) the rotate mode meets the row at every
corner and seed: -91.37 to -91.88 dB at tt, -93.23 to -94.03 dB at ss_cold
and -89.85 to -90.33 dB at ff_hot (model bench of the clean-clone sign-off
run of 2026-12-23, ``build/signoff/murdac/spec/model``). The dwa mode reads
-77.5 to -82.9 dB and the fixed mode -67.9 to -75.0 dB there.

OBN stretch row missed by one seed in the rotate and dwa modes
--------------------------------------------------------------

The same run reads the combined OBN at -60 dBFS in the fixed mode at -62.2
to -64.7 dBFS, inside the -60 dBFS stretch row at every corner and seed, but
seed 1 reads -59.34 to -59.75 dBFS in the rotate and dwa modes at the three
corners. Seeds 2 and 3 meet the row in every mode. Both modes move the
units' mismatch out of the audio band, and the DIFF-DAC does not cancel it,
because it is no part of the shaper's error. At -60 dBFS the main code stays
near 16, where a run of 16 units out of the ring of 32 passes the ring's odd
spatial harmonics, and most of all the first, into tones at multiples of
6.25 MHz / 32, inside the OBN band.

A held case isolates it. The model bench's seven records were played on seed
1's tt weights from that run, once as they are (``build/runs/obn_harmonic_drawn``,
which gives the run's figures to the last digit: -63.69, -59.54 and -59.62
dBFS in the fixed, rotate and dwa modes) and once with the first harmonic
around the ring subtracted from the 32 source currents and from the 32 sink
currents, every other weight, noise and edge term unchanged
(``build/runs/obn_harmonic_removed``, model, 2026-12-23). The rotate mode then
reads -63.49 dBFS and the dwa mode -63.51, while the fixed mode stays at
-63.69 and the rotate mode's THD+N at -91.4 dB. The first harmonic of the
units' source-plus-sink current is 0.129 % of a unit for seed 1 against
0.015 and 0.049 % for seeds 2 and 3 (amplitude, from ``weights.txt`` of the
same run), while their spread (sigma over mean) is 0.184 % against 0.147 and
0.217 %, so it is that harmonic, not the spread, that sets seed 1 apart. A
gradient across the units in ring order adds to it, so the drawn main array
must not place the units in ring order along a line.

The binding row (-55 dBFS) holds with 4.3 dB to spare. No change has been
tried. A smaller mismatch needs larger units, and the drawn main array will
set the weights that the model then uses. The stretch row stays in
``signoff/pending``.

Planted layout built in the wrong folder
----------------------------------------

A first ``make datasheet`` that started ``signoff run`` from inside make, with
``BUILD`` set on the command line, reported the missing-contact fault as not
caught. The fault's own ``make gds`` ran in signoff's copy of the project but
took the calling make's variables from ``MAKEFLAGS``, so it drew the patched
array into the other build folder and LVS read an unpatched one. The
datasheet target now starts ``signoff run`` without the make variables.

Unit current short of the reference under the first cascodes
-------------------------------------------------------------

With the cascodes in the unit and their gates from the bias, but the bias
replicas left as they were, the ``headroom`` bench (schematic) read the unit
source 0.27 to 0.58 % and the unit sink 0.50 to 0.86 % below the 8 uA that
enters iref over tt, ss_cold and ff_hot. The cascodes lift the unit's spread
drains to about VDDA - 0.45 V, while the replicas still held their drains
near the old switched-node level, so the replica and the unit saw drain
voltages 0.4 to 0.6 V apart.

Each replica now carries a copy of the unit's own cascode on the same gate
(vbpc or vbnc), including the source copy that feeds the sink replica. The
replica drains then sit at the unit's spread-drain level, and the unit
currents lie within 0.25 % of iref at every corner and crossing.

DIFF-DAC MSB read against cascoded units
----------------------------------------

After the cascodes went in, the ``mismatch`` bench read ``msb_ratio_a`` of
1.0044 to 1.0097 (10 seeds at tt, schematic units), because it sensed the
array's MSB with its drains at mid supply while the units' spread drains had
moved up by about 0.45 V. The model's block runs sensed the DIFF-DAC bits the
same way. Both now sense every bit through its own ``murdac_diff_switch``,
as the core wires it, and the ratio reads 0.996 to 1.004.

Held-quad charge read at each copy's own output crossing
--------------------------------------------------------

A first held-quad measurement, run outside the benches, placed the ideal
output step at each copy's own crossing of the output midpoint. The charge
that a quad takes from the output also delays that crossing by an amount that
follows the level, so part of the loss was read as delay and ``quad_loss``
came out at about half its value (0.0031 against 0.0063 ns for the main quad
at tt on the same waveforms). The ``switching`` bench places the step at the
gate crossing, which is the same for both levels.

Charge per switching quad above its aim
---------------------------------------

The aim is at most 0.001 ns of loss per switching quad (``quad_loss_main``,
``quad_loss_msb`` and ``quad_loss_lsb`` stretch rows, at most 10 fF moving with the
output). Before the cascodes the ``switching`` bench read 0.0188, 0.0372 and
0.0159 ns (main, MSB, LSB) at tt. Four designs were run with the bench at tt
and ss_cold (schematic blocks with the extracted array, 2026-12-22). The
make-before-break margin must stay above three sigma of the source-side
pair's threshold difference at ss_cold, 42.9 mV for 2 um switches (14.3 mV,
``make quad-mismatch``, 100 seeds) and 48 mV for 1.5 um ones (16.1 mV, a
100-seed DC run of the pair outside the benches).

.. list-table::
   :header-rows: 1

   * - Design
     - quad_loss main, MSB, LSB at tt (ns)
     - at ss_cold (ns)
     - Margin at ss_cold (mV)
   * - 1. Cascodes, source switches 2 um in a p-well tied to the output, sink switches 2 um
     - 0.0076, 0.0088, 0.0074
     - 0.0042, 0.0056, 0.0044
     - 49.4
   * - 2. As 1 with 1 um sink switches (kept)
     - 0.0063, 0.0075, 0.0061
     - 0.0037, 0.0052, 0.0040
     - 51.0
   * - 3. As 2 with a faster driver sense (sense devices 3 and 0.6 um, enable pull-up 3 um)
     - 0.0044, 0.0056, 0.0042
     - 0.0024, 0.0038, 0.0026
     - 28.8
   * - 4. As 2 with 1.5 um source switches
     - 0.0052, 0.0064, 0.0050
     - 0.0033, 0.0055, 0.0032
     - 43.9

Designs 3 and 4 lose less but break the margin, so design 2 is kept. Most of
what is left is the gate overlap. With ideal gate edges of 0.1 ns and no
overlap, the same cells gave 0.0015, 0.0017 and 0.0014 ns for the main quad
at tt, ss_cold and ff_hot (a one-off held-quad deck with ideal current holds,
step at the gate crossing), which is the switches' and the cascode drain's
own charge and already above the aim. The driver's sense trips at a fixed
fraction of VDDA, while the switch threshold stays near 1.5 V at every
corner, so the overlap that make-before-break needs at ss_cold is about
0.07 ns at tt and ff_hot as well. A driver whose trip follows the output
level plus a switch threshold would be the next step. The rows stay in
``signoff/pending`` with their best figures.

The six small DIFF-DAC bits carry 4 uA down to 0.125 uA through the unit's
quad. With every bit switch at 1 um (source side) and 0.5 um (sink side) the
LSB quad read 0.0033 ns at tt, and with 0.42 um on both sides 0.0019 ns
(``switching`` bench at tt, 2026-12-22, on copies of the project). Bit 5
carries half a unit's current, so 1 um gives it the unit's current density
but 1.41 times the threshold spread of the pair, 61 mV at three sigma,
against about 51 mV of margin at ss_cold. The bits keep the unit's quad.

Sink-side cascodes of the small DIFF-DAC bits near the edge of saturation
-------------------------------------------------------------------------

The sink cascode of every DIFF-DAC bit is the unit's own 4 um device on the
same gate, so at 1/64 of a unit's current its V_GS is about 0.1 V lower and
its source sits higher. A DC run of the schematic array with every bit
through its switch at full-scale output gave the LSB's sink cascode 75 mV of
V_DS beyond its V_DSAT at ss_cold and 100 mV at tt, but -35 mV at the ss_hot
crossing and 2 mV at ff_passive_high. There the smallest bits' cascodes run
at the edge of saturation and their node n moves with the output. The
``switching`` bench reads the LSB quad's loss close to that of the main quad
(0.0061 against 0.0063 ns at tt), so the cascode is kept the same for every
bit.

Switching bench run time
------------------------

With two copies of the extracted array, the ``switching`` bench took about 7
minutes for every 200 ns under a 10 ps step limit. It now runs with a 1 ns
step limit and ``trtol=1 reltol=1e-4``, and the one-cell figures lie within
1 % of the 10 ps run. An explicit ``.save`` list first dropped the vectors
behind the ``par()`` measures, so the bench saves everything again, which is
affordable with fewer time points.

Switching deck CPU time
-----------------------

The switching deck runs about 24 times in a CI run: in the ``switching``
bench at three corners, for the edge terms of every model bench seed and
corner (with and without the planted MSB fault), and in every agreement
bench. With ngspice's ``rusage`` and the start-up file of ``signoff sim``
(``ngbehavior=hsa``), the landed deck at tt took 88 s, of which 6 s went to
reading and expanding the netlist and 2 s to the operating point (100 Newton
iterations that do not converge, then dynamic gmin stepping). The other 81 s
were the transient, and 71 % of that was device evaluation on the two
extracted arrays and their cells. Each 80 ns half clock period cost about the
same 5 to 6 s whether a figure read it or not. At ``trtol=1 reltol=1e-4`` a
rising clock edge took about 80 steps through the kit clock buffers and the
seven latches, a falling edge about 120, and the 1 ns step cap added 80 more
to each quiet stretch (1,218 of the 2,951 accepted steps sat on the cap).

Two warm-up clock periods, and the rising edges at 650, 810, 970 and 1130 ns
that only load the next quad's data, now run at ngspice's default ``trtol``
and a ``chgtol`` of 1 pC. The control block switches the options between
``stop`` and ``resume``, so every measure moved into the block after the
run. The measured windows (5 ns before to 70 ns after each falling edge) and
the one cell's rising edges at 330 and 490 ns keep the tight tolerances. The
step cap is 2 ns, and only the measured vectors are saved. The circuit, the
edges and the printed names are unchanged. A measure result keeps 7 digits,
so the latch skew is now measured as one interval per edge (``skew1``,
``skew2``) rather than as the difference of two rounded instants.

.. list-table::
   :header-rows: 1

   * - Corner
     - Newton iterations, landed / now
     - CPU, landed / now (s)
     - Peak memory, landed / now (GB)
   * - tt
     - 11,580 / 7,604
     - 150.3 / 101.5
     - 1.64 / 1.49
   * - ss_cold
     - 12,726 / 8,603
     - 116.2 / 81.9
     - 1.64 / 1.49
   * - ff_hot
     - 11,604 / 7,334
     - 106.6 / 66.8
     - 1.64 / 1.49

The CPU columns are user and system time of ``signoff sim --out
build/runs/switching_CORNER signoff/murdac.toml switching --corner CORNER``,
run side by side with the landed deck from a copy of the configuration
(schematic blocks with the extracted array, 2026-12-23). The shared machine
changed speed by up to 50 % between such pairs, and two earlier pairs, of a
version that skipped the Newton attempt and printed the same figures, gave
cuts of 35 to 48 %. The iteration counts (``rusage`` of the same decks) are
the steadier measure. The model bench at tt with three seeds (``signoff
sim --out build/runs/model_tt signoff/murdac.toml model --corner tt
--samples 3 -j 2``) took 636 s before and 557 s after, back to back. Its
OBN and THD+N rows moved by at most 0.0002 dB and its per-mode figures by at
most 0.021 dB.

A shorter run was tried and not kept. With the quads two periods earlier,
their first measured edge came right after the operating point, and the main
quad's charge at tt, sample 3, moved by 0.016 fC. With one period earlier it
moved by 0.009 to 0.013 fC at ss_cold in three variants. Running the one
cell's rising edges loose moved its latch skew at ss_cold from 6.71 to
5.51 ps. Looser tolerances throughout (``trtol=2`` or ``reltol=2e-4``), a
5 ns cap, ``bypass=1`` and Gear integration each moved the quad charge by
0.01 fC or more, the skew by 3 % or the loss by 5 %. ``noopiter`` saves 100
iterations but settled the noise bench's latches wrongly at tt, and node sets
on the latches and bias lines do not spare the gmin stepping.

Every printed figure stayed within 2 % (or 0.0002 ns, 0.5 mV) of the landed
deck at tt, ss_cold and ff_hot except two kinds. ``settle_pct`` reads 0.0002
to 0.0018 %, a difference of tens of nanovolts. The charges
``quad_charge_main_fc``, ``quad_charge_msb_fc`` and ``quad_charge_lsb_fc``
moved by up to 0.0064 fC, and their worst-of ``quad_charge_fc`` changes sign.
In the model bench's seeds they moved by up to 0.010 fC (sample 3, main
quad), while the losses moved by at most 0.00002 ns. These charges are not
resolved below about 0.005 fC. The landed deck itself moves them by up to
0.0064 fC at ss_cold and 0.0074 fC under mismatch (sample 3) when only its
step cap goes from 1 ns to 0.9, 0.8 or 0.5 ns. Part of that is the 7 digits
of each measure result, which leave a 38 pC window charge to 0.01 fC and a
512 uA level to 0.05 nA, and part is the pattern of steps through the edge.

Worst-of figures that took the first candidate
----------------------------------------------

An ngspice ``if`` does not take a name built from a loop variable, so the
``switching`` bench's worst-of figures first reported the main quad's values
whatever the others were. Each candidate is now copied into a plain vector
before the comparison.

Edge charges never counted in the model
---------------------------------------

Icarus 13 treats ``$isunknown`` on a concatenation of ports as unknown, so the
model never started counting switching quads and every edge charge was zero.
Each vector is now tested on its own.

Bias noise at full scale
------------------------

The model bench's ``.noise`` runs at full-scale and mid code give a bias noise
term of about 75 nA rms at full scale (20 Hz to 20 kHz, tt, schematic), mostly
flicker noise of the reference mirror devices ``xmref`` and ``xmpull``, which
reaches every unit alike and cancels only at mid code. It costs 0.1 to 0.9 dB
of THD+N at -6 dBFS today, where unit mismatch dominates, but with ideal
weights it alone gives -78.5 dB (model, seed 1), so it must come down before
a rotation mode can reach its aim.

Cascode gate lines past the bias filter
---------------------------------------

With pseudo-resistor filters on vbp and vbn alone, the cascode gates vbpc and
vbnc still carried the flicker noise of the mirrors that make them (``xmref``,
``xmncm``, ``xmpmo``, ``xmpmir``, ``xmpcm``) straight to the cascodes, which
pass about 4 to 6 pA per uV of gate noise to the output at full scale. The
``bias_noise`` bench on a copy with only the vbpc and vbnc bypasses held
closed read 6.59, 9.02 and 6.42 nA at tt, ss_cold and ff_hot (schematic). The
cascode lines got the same filter, on their own 0.8 pF, and the bench reads
2.97, 2.75 and 3.65 nA.

Filtered lines off their raw lines in the operating point
---------------------------------------------------------

Each filtered line hangs on about 20 GOhm. At tt and ff_hot the operating
point needs dynamic gmin stepping, and the default tolerance then accepted vbn
312 uV (tt) and 389 uV (ff_hot) away from its raw line, with no current to
hold it there, which moved the unit sink by +0.05 % (``headroom`` bench with
the default ``reltol``, schematic). With ``reltol=1e-6`` the offsets fall
under 0.1 uV at every corner, so the ``headroom`` bench sets it. The other
benches keep the default, where the error is a gain common to every unit and
every DIFF-DAC bit of at most about 0.2 %.

Bypass released before its gate references settle
--------------------------------------------------

Each pseudo-resistor's gate reference charges on its 0.57 nA trickle and
needs about 1 ms after the supply ramp to settle. With settle released 30 us
after the ramp, the gate kept moving and pulled vbp about 0.4 mV away through
the pseudo-resistors' gate capacitance, and the unit source stayed up to
0.14 % low for about 0.3 s (``startup`` bench, tt). Copies of the bench with
the release moved left lasting steps of up to 0.14 % at 0.1 ms, 0.06 % at
0.5 ms and at most 0.025 % from 1 ms on, at tt, ss_cold and ff_hot. Settle
must therefore stay high for at least 1 ms, and the bench holds it for 10 ms. The same bench first rang between alternate time steps by 0.03 %
after the release, from the trapezoidal rule on the 20 GOhm nodes, and it now
integrates with Gear's method.

Bias noise close to the tone
----------------------------

The line filters remove the mirrors' flicker noise above 20 Hz, but not
between their corner (0.7 to 1.6 Hz) and 20 Hz. A tone at full scale carries
that noise as sidebands within 20 Hz of itself, and the model's THD+N counts
them from three Hann bins (about 2 Hz) away. From 2 Hz to 20 kHz the common
term is 8.9, 8.4 and 11.3 nA at tt, ss_cold and ff_hot (``bias_noise_wide_na``
of the ``bias_noise`` bench), against 3.0, 2.7 and 3.6 nA above 20 Hz. The
model's block runs therefore give the term the measured power from 2 Hz to
20 kHz, with the floor at 20 kHz, which overstates it above 20 Hz. With ideal
weights at -6 dBFS the term alone gives -95.6 to -99.7 dB over the three
corners and seeds 1 to 3 (one-off model runs with only this term), against
-78.5 dB before the filters (seed 1).

Sink cascode short of headroom at the ss_hot crossing
-----------------------------------------------------

With 68 kOhm under the sink cascode's gate copy, the ``headroom`` bench gave
the sink cascode 0.026 V beyond saturation at the ss_hot crossing (``signoff
sim crossings/crossings.toml headroom --corner ss_hot``, schematic), under the
0.05 V of the ``headroom_margin`` row, while the sink device kept 0.121 V. The
resistor is now 63 kOhm (0.69 x 133 um), which lowers vbnc by about 40 mV, and
the least margin over the three corners and four crossings is 0.062 V (sink
cascode, ss_hot) and 0.063 V (sink device, ss_passive_low).

A sink-side threshold margin that measured nothing
--------------------------------------------------

A sink-side make-before-break margin was added to the ``switching`` bench in
the same form as the source side's, node b plus the switch's vth against the
gate crossing. It read 54 mV at ss_cold for the main quad, under three sigma
of the 1 um pair (20.7 mV, ``make quad-mismatch``), and -60 mV for the LSB
quad, whose 0.125 uA needs no gate drive above threshold at all. The figure
does not describe a break. A sink-side switch has node b as its source, and
b follows the gates down until one switch carries the sink's current, while
the cascode below keeps 0.14 V of headroom at ss_cold. Only the source-side
switches, whose source is the output, can both be off at once. The margin was
taken out again, and the bench reads node b's excursion in its one-cell case
(``b_peak_mv``, 39 mV at ss_cold).

Noise bench operating point at the ss_hot crossing
--------------------------------------------------

With the cascoded cells, the ``noise`` bench at the ss_hot crossing read a
mid-code current of 448 uA and stopped, because dynamic gmin stepping failed
and true gmin stepping settled the latches in other states than their node
sets. Node sets on the four bias lines, ``itl1=1000`` and ``rshunt`` did not
help. ``.options noopiter`` gave the right states there (1.384 nA), but at tt
it settled the latches wrong in turn (-222 uA), so it is not in the bench.
The three sign-off corners converge without it, and the ss_hot figure in the
README is from a copy of the bench with the option. Holding the latch states
by construction rather than by node sets would remove the hazard.

The bench now does that. A short loading run (``benches/noise_load.sp``)
clocks the mid code into every latch with one falling edge in a 240 ns
transient and writes every node voltage, and ``tools/noise_bench.py`` gives
all of them to the noise deck as node sets. The deck prints the states that
its operating point holds (``main_units_on``, ``diffa_code``, ``diffb_code``,
``latch_errors``) and ``mid_current_ua``, and fails on a wrong state. At the
ss_hot crossing it reads 16 units on, codes 64 and 63, no latch error and
1.380 nA with no option (``signoff sim --out build/runs/noise_ss_hot
crossings/crossings.toml noise --corner ss_hot``, schematic blocks with the
extracted array, 2026-12-23), and 1.588, 1.557 and 1.345 nA at ff_low,
ss_passive_low and ff_passive_high. The check that it replaced, the mid-code
current alone, could not see latches that settled half way: a latch whose two
outputs sit near mid supply steers about half a unit each way and leaves the
current near zero.

Noise bench run time
--------------------

A clean-clone CI run spent about 12 minutes and 2.6 GB a corner on the
``noise`` bench, and the resistor fault ran it again at every corner. At tt,
on its own, the deck took 222 s of CPU and 3.9 GB (``/usr/bin/time`` of
``signoff sim --out build/runs/noise_tt_base signoff/murdac.toml noise
--corner tt``). About 115 s went to the operating point: node sets on the
latches and the bias lines alone left Newton's method to fail and gmin
stepping to settle the rest of the deck's 1,601 nodes. Most of the memory held the
per-device noise summary, which no figure read. With every node's state from
the loading run, Newton converges from its first iterate, and the summary is
not printed. The bench takes 167 s and 2.7 GB at tt with the same 1.4462 nA
(``build/runs/noise_tt_2stage``). The resistor fault is now aimed at the
headroom bench's ``unit_sink_error`` row, a DC run, so it runs no noise deck.
The unit source and sink flicker figures that the deck printed from its
summary come from the model's unit noise run.

Model bench time with three modes
---------------------------------

Playing both tones in each of the three element-selection modes takes seven
records a seed where the bench played three. With the weighted DAC as it was,
a record took 14 s of Icarus time without noise and 20 to 22 s with it, so the
seven would have taken about 140 s a seed against 55 s before. Most of a
record went to summing the 32 units and 14 DIFF-DAC bits one by one and to
nested function calls in the noise generator. The DAC now tables its signed
sums once from the weights (one table for each byte of the thermometer word
and one for each element's code), counts switching quads with ``$countones``,
and draws a uniform number without a nested call. Its outputs are unchanged
to the last printed digit, and the seven records take 77 s a seed. The model
bench rose from 187 to 204 s of CPU a seed at tt (``signoff sim --out
build/runs/model_tt signoff/murdac.toml model --corner tt --samples 3 -j 2``,
562 and 611 s for the three seeds), of which the switching deck takes about
115 s.

Shaper overload at full scale
-----------------------------

With a 0 dBFS tone the model's shaper diverged. Its integrated error reached
19,015 LSB, every sample of the record clipped, and THD+N read +31.8 dB in
every mode (``make thdn-sweep``, tt, seeds 1 and 2). A DC input of 0.999 of
full scale diverged too, to 17,888 LSB with 16,259 of 16,384 samples clipped
(the ``dc_0.999`` input of ``make overload`` through the earlier shaper).

The cause is the quantizer's saturation. Near full scale the shaped error
asks for levels beyond 0 or 32, the quantizer error is no longer held within
half an LSB, and fed back through NTF - 1 it drives the next input further
out, so the third-order loop winds up.

The shaper now saturates the error that it feeds back through NTF - 1 at
1 LSB, the largest error of normal operation, which the range-aware
quantizer reaches when it takes the other adjacent level. The excess is
carried into the next sample instead, up to 2 LSB, so it is shaped by
1 - 1/z and stays in the correction integral, which the DIFF-DAC converts.
Excess beyond the carry is dropped from the integral, because the output
clips there. The integral is then bounded for any input by 6.03 LSB: 1 LSB
through NTF / (1 - 1/z), whose impulse response sums to 4.03 in magnitude,
and 2 LSB of carry. Every added term is exactly zero while the quantizer
error stays within 1 LSB, so normal operation is unchanged. The 100-code and
50-code records of ``make all`` are the same byte for byte, and the model
bench at tt gave the same 21 records sample for sample and the same figures
for each of its three seeds (``signoff sim --out build/runs/model_tt
signoff/murdac.toml model --corner tt --samples 3 -j 2``, before and after
the change).

``make overload`` plays the shaper alone and converts its codes with an ideal
DAC and no noise (model). Tones are the model bench's, 11 cycles in 2^16
samples after 4,096 samples of warm-up. A change of input holds the first
input for 4,096 samples and the figures are taken over the 16,384 samples of
the second, which is too short for THD+N. Clipped samples are those whose
integral lies outside the DIFF-DAC range, and overloaded samples those that
drop error.

.. list-table::
   :header-rows: 1

   * - Input
     - Peak integral (LSB)
     - Clipped samples
     - Overloaded samples
     - THD+N, or mean error of DC
   * - Tone, -0.1 dBFS
     - 1.000
     - 0
     - 0
     - -128.3 dB
   * - Tone, 0 dBFS
     - 1.000
     - 0
     - 0
     - -128.4 dB
   * - Tone, +0.5 dBFS
     - 2.114
     - 14,108
     - 13,520
     - -33.2 dB
   * - Tone, +6 dBFS
     - 2.116
     - 43,666
     - 43,426
     - -12.7 dB
   * - DC, +0.999 or -0.999 of full scale
     - 0.808
     - 0
     - 0
     - 0.0000 LSB
   * - -6 dBFS tone, then DC +1
     - 0.271
     - 0
     - 0
     - 0.0000 LSB
   * - -6 dBFS tone, then DC -1
     - 0.729
     - 0
     - 0
     - 0.0000 LSB
   * - -6 dBFS tone, then DC +2
     - 3.176
     - 16,384
     - 16,384
     - -16.0 LSB
   * - +6 dBFS tone, then -6 dBFS
     - 1.167
     - 3
     - 0
     - not taken
   * - DC -2, then a 0 dBFS tone
     - 1.021
     - 2
     - 0
     - not taken
   * - DC +4, then DC +0.5
     - 1.008
     - 912
     - 0
     - 0.0001 LSB

At 0 dBFS nothing is dropped and the correction path takes up the carried
excess, so the tone is converted as cleanly as one at -0.1 dBFS, and DC at
+1 or -1 is converted without error. Above full scale the main code holds its
end level, the output clips at 512 uA (16 LSB short at DC +2), and THD+N is
that of a sine cut at full scale, -33.2 dB at +0.5 dBFS. When the input falls
back within full scale, the integral is within its normal range (1.25 LSB)
from the first sample, and a -6 dBFS tone then clips 3 of 16,384 samples
(3 of 65,536 from reset). After DC far beyond full scale, DC on a main level
can idle with the integral just beyond the DIFF-DAC range, which clips D by
one code in 912 of 16,384 samples.

With the block weights, the edge terms and noise, the 0 dBFS point of
``make thdn-sweep`` (tt, seeds 1 and 2) reads -71.0 and -71.4 dB in the fixed
mode, -78.2 and -78.0 dB in the rotate mode and -71.9 and -72.0 dB in the dwa
mode, with a peak integral of 1.000 LSB and no clipped or overloaded sample
in any record.
Main array rows that did not balance the radial gradient
--------------------------------------------------------

The first placement of the main array put a quadrant's rows into the groups
{0, 7, 10, 13}, {1, 6, 11, 12}, {2, 5, 8, 15} and {3, 4, 9, 14} by distance
from the centre, and gave each unit the column quadruple c = (a + 2k) mod 8 in
its k-th row. With the drawn row and column pitches and the tap gaps, the
units' mean squared distances from the centre then spread by 2.09 % (P) and
2.02 % (N) of the array's, because no split of 16 rows into four groups of
four has both equal sums and equal sums of squares (all 392 splits of equal
sums were tried). The groups are now {0, 7, 11, 12}, {1, 6, 10, 13},
{2, 5, 9, 14} and {3, 4, 8, 15}, the best of those splits, and each unit takes
c from {0, 7, 3, 4} or {1, 6, 2, 5}, whose squared distances pair up. The
spread is 1.00 % and 0.95 % (layout script's report), and the radial
gradient of 1 % at the corner moves no unit by more than 0.0035 %
(``gradient`` bench, 2026-12-23).

Benches lost their probes on the extracted array
------------------------------------------------

With the main array drawn, the headroom bench failed at tt with "no such
device or model name m.xunits.xmp0.msky130_fd_pr__pfet_01v8": signoff
simulates the project's merged netlist as written, and the merge had kept
Magic's instance names (X0, X1 and so on), so the source and sink of unit 0
could no longer be read by name. The merge now names each group after the
schematic device with the same model, nets, width and length, and fails if two
groups would take one name. The headroom margin on the extracted array is
0.120781 V at tt, as on the schematic.

Planted resistor faults that the array hides
--------------------------------------------

A source strip drawn 10 % short was meant to pass LVS and fail
``unit_spread_pct``. Signoff's extraction compares a resistor's length with
the schematic's within 1 % and refused it, so ``make gds`` failed and the bench
never ran. The planted strip is 0.56 % short, inside that tolerance, and the
bench reads 0.436 % on the unit at ss_cold.

The headroom bench's shorted sink resistor, drawn as metal over the whole
strip, merged the net sn0 into vssa, so the bench's probe of sn0 failed and
the row was not measured rather than missed. The planted fault now runs the
sink's source trunk past its resistor's head to the vssa strap, so the
resistor stays with one open end on sn0, and the bench reads a sink error of
+3,941 % at tt.

Main quad loss on the drawn drain wiring
----------------------------------------

On the extracted main array the loss per switching main quad is 0.0102 ns at
tt against 0.0064 ns on the schematic (``switching`` bench, 2026-12-23), while
the MSB and LSB quads, whose drains are the DIFF-DAC array's, are unchanged.
Each unit's drain net now carries 362 fF (P) and 403 fF (N) of wiring: its
track along eight rows and its trunk over the whole array, against none on the
schematic. The cascode holds that node, but not perfectly, so the charge that
it takes as the output moves adds to the quad's loss. No design change has
been tried. Shorter drain routing (drains leaving at the nearest edge of each
quadrant) or a cascode of higher gain would reduce it, and the figure stays on
the stretch row ``quad_loss_main`` in ``signoff/pending``.

Bias noise that moved with the solver's tolerance
-------------------------------------------------

The split of the unit into the array and its switch cell moved
``bias_noise_fs_na`` from 2.972 to 2.939 nA at tt on the same circuit, with
the mid-code noise unchanged to six digits. The full-scale density differed by
up to 3 % between 200 Hz and 5 kHz, where the filters' pseudo-resistors of
about 20 GOhm set the noise, and their operating point is what the default
tolerance leaves loose (the headroom bench already tightens it for the same
reason). With ``reltol=1e-6`` the two netlists read 2.969 and 2.959 nA. The
row's limit is 10 nA, so the bench keeps its tolerance, and the figure is
known to about 1 %.

Couplings between unit nets slowed every transient
--------------------------------------------------

The first clean-clone CI run with the drawn main array (commit 4a8e462,
2026-12-23) passed but took 161.2 minutes of CPU against the aim of 160. The
dac transient took 1,016 to 1,170 s a corner against 863 to 969 s before the
array was drawn, and the switching bench 118 to 157 s against 63 to 90 s.
Magic's extraction couples almost every pair of the array's 128 unit nets
(4,032 capacitors, 21.8 pF of the 34.9 pF), because each row's tracks run
under trunks of every unit, and that block of couplings fills the circuit
matrix. The unit nets sit behind their cascodes and barely move, so the merge
now writes each such coupling as the same capacitance from each of its two
nets to vssa, and keeps every capacitor to vdda, vssa, vbp and vbn as
extracted. Side by side at tt, the dac transient took 754 s against 831 s and
the switching bench 113 s against 133 s, with every figure within 0.2 %
except the main quad's loss (+1.2 %) and the switching instant (1.004 against
0.952 ns). The next clean-clone run (commit 3112ac7) took 121.9 minutes of
CPU and 775 to 886 s for the dac transient, so most of the first run's excess
was the machine's load, as other simulations ran beside it, and the
couplings' share was the 9 to 15 % measured side by side.
``scripts/merge_extraction.py --keep-couplings`` writes the couplings as
extracted.
