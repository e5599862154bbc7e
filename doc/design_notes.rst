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

The reference pair is now 40 devices of 1.0/4 um. The same bench gives
7.83 uA at ss_cold and 8.31 uA at ff_hot. The remaining error is a gain that
is common to every unit and every DIFF-DAC bit, and the gain-and-offset fit
removes it. The ``dac`` bench prints the full-scale current before the fit.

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

The driver is now a cross-coupled pair in which a gate can fall only once the
other gate is nearly at VDDA. Its crossing is 1.79 V at tt, 1.60 V at
ss_cold and 1.62 V at ss, 1.62 V, 85 C, and node a moves by at most 17 mV
(``switching`` bench, schematic).

Latch outputs 30 ps apart
-------------------------

In a first latch the second slave write driver was chained behind the first,
and the charge shared when the slave opened delayed qb by about 30 ps. Each
write driver is now fed from a master node that no write gate touches, and
the skew is at most 11 ps at every corner (``switching`` bench, schematic).

Output dip at every falling clock edge
--------------------------------------

The ``dac`` bench waveform at tt (schematic) shows the differential output collapsing
toward zero for about 1 ns after every falling clock edge, by up to 70 % at
full scale, and recovering well before the sample is read. The dip scales with
the output, so it is a shunt between outp and outn rather than a lost
current. The likely cause is the make-before-break overlap: while a bit
changes, both switches of its side are on for the 2 to 3 ns of the slow
falling gate, which ties outp to outn through about 1 to 2 kOhm per switching
quad, and the DIFF-DAC changes most of its 14 bits every sample. With the
100 Ohm loads of the bench this shunt is seen directly. The cause has not been
isolated by a separate run yet, and no row measures glitch energy. A shorter
overlap (a faster fall once the other gate is up) is the first remedy to try.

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
