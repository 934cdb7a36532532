codtile reference manual
========================

codtile compiles the current-source array of a segmented current-steering DAC and its bias
distribution for sky130A. Every transistor is a thick-oxide device
(``sky130_fd_pr__pfet_g5v0d10v5`` or ``sky130_fd_pr__nfet_g5v0d10v5``) at a 3.3 V supply,
drawn inside the ``hvi`` marker. The first product is the 10-bit array (6 unary MSBs in 63
cells of 16 units, 4 binary LSBs, 2 uA unit) with its bias tile. This release contains the
compiler, the matching budget, the unit fit, the current cell (``unit_source``, the switch
pair of every weight, ``latch_driver`` and the switch cell of every weight) and the source
matrix ``dac10_sources`` with its switching sequence, rings and VDDA feed. Each is clean in
the kit's KLayout DRC deck, in Magic's full rules and in LVS with device sizes, and is
extracted for the benches.

Operating conditions
--------------------

==========  =======  ===========  ===========  ============
Corner      Process  Temperature  VDDA, VDDD   res, cap
==========  =======  ===========  ===========  ============
tt          tt       27 C         3.3 V        typical
ss_cold     ss       -40 C        3.3 V        high
ff_hot      ff       125 C        3.3 V        low
==========  =======  ===========  ===========  ============

Models are the kit's ``libs.tech/combined/sky130.lib.spice``. Mismatch runs use its ``tt_mm``
section, which gives this device a threshold mismatch of 12 mV um / sqrt(W L m) per device.

Cells
-----

unit_source
~~~~~~~~~~~

One 2 uA source: two ``pfet_g5v0d10v5`` in series with a common gate on VBIAS, from VDDA to D.
The n-well is tied by an n-tap strip inside the cell to a rail of its own, VWELL, which the
source matrix joins to VDDA only at its VDDA pin.

======  ================================================
Port    Use
======  ================================================
VDDA    supply, source of the upper device
VBIAS   common gate
D       drain of the lower device
VWELL   n-well tie, body of both devices
======  ================================================

==========================  ======================
Device                      W / L (um)
==========================  ======================
XM1 (VDDA side), XM2 (D)    0.42 / 3.05 each
==========================  ======================

The layout is one diffusion strip: source contact, gate, an uncontacted joint of 0.30 um,
gate, drain contact. Each gate has one licon above the strip, and the two are joined on li
under a met1 VBIAS rail. An n-tap strip with three contacts runs along the bottom under the
met1 VWELL rail (0.23 um). The met1 VDDA rail (0.26 um, which holds the matrix's via1 within
via.4a) runs between it and the diffusion, and the source contact reaches it on li through
one mcon. D is a met1 pad over the drain contact. The cell is 7.64 um by 2.175 um
(16.6 um2). The rails and the drain pad stand at the least met1 spacing, so the separate well
tie made the cell 0.045 um taller than the 2.13 um of the first cells, and the matrix 2.88 um
taller. The three tap licons keep every point of the diffusion within 2 um of one, well inside
the 15 um of LU.3. The matrix repeats the cell 1188 times, and every cut becomes a node of the
extracted VDDA or VBIAS net: with a licon every 0.34 um along the gates and the tap, the
"rc" netlist of the matrix held 200,000 resistors and one operating point took 39 s; with
the sparse cuts it held 85,000 and took 22 s, and with the well tie apart it holds 51,722.

The first cells had the n-tap on the source rail. Magic extracts an n-well as one node, so in
the matrix every unit's tap joined the source rails of all the others through a path of a few
ohms in parallel. The extracted matrix then read 0.006 % of spread where the feed calculation
gives 0.015 %, and a copy fed through one thin strap passed the spread row. In silicon the
well, at about a kilohm a square, carries almost none of the feed current, so with the tie on
a rail of its own the extraction and the silicon both carry the feed current on the source
rails alone. The bodies then sit at the pin's voltage while the sources sit up to 0.36 mV
below it along the feed in the calculation, whose body effect it leaves out (about 9 % more
spread at tt).

The cell is the tile that the source matrix repeats. The n-well, the ``hvi`` marker and
the three rails run to the outline, so that abutted neighbours merge them, and every other
shape keeps at least half its spacing rule from the outline. ``dac10_sources`` abuts 1024 of
them without mirroring, and its DRC runs in every signoff run.

switch_pair_16, switch_pair_8, switch_pair_4, switch_pair_2, switch_pair_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch pair of one weight: a PMOS switch from TAIL and a PMOS cascode after each switch,
as in the thesis section on the current cell. All four devices share one n-well, which is
tied to TAIL, so that the switches see no body effect and the cascode sources sit only a
little below the tail.

======  ====================================================
Port    Use
======  ====================================================
TAIL    joined drains of the unit sources, n-well tie
S, SB   switch gates (low turns a side on)
VCAS    cascode gates
OUTP    output of the S side
OUTN    output of the SB side
======  ====================================================

========  ==============================  ===============================  ==================
Cell      XM1, XM2 (switches) W / L (um)  XM3, XM4 (cascodes) W / L (um)   Size (um)
========  ==============================  ===============================  ==================
16 units  6.72 / 0.5                      6.72 / 0.5                       4.13 x 8.93
8 units   3.36 / 0.5                      3.36 / 0.5                       4.13 x 5.57
4 units   1.68 / 0.5                      1.68 / 0.5                       4.13 x 3.89
2 units   0.84 / 0.5                      0.84 / 0.5                       4.13 x 3.05
1 unit    0.42 / 0.5                      0.42 / 0.5                       4.13 x 2.63
========  ==============================  ===============================  ==================

The widths scale with the weight at the unary length, one device each. The four devices stand
on one diffusion strip in the order OUTP contact, cascode, joint, switch, TAIL contact, switch,
joint, cascode, OUTN contact, and the inner nodes XP and XN are the uncontacted joints. The
cascode gates are contacted below the strip and joined by the met1 VCAS rail, which runs the
full width of the cell under the output straps. The switch gates are contacted above the
strip, and the n-tap strip with the met1 TAIL rail runs along the top.

The kit bins its models by width, so the narrow pairs do not sit at the unary tail voltage at
equal current density. The switch cell bench prints the offset as ``tail_mv`` without a limit
(third review of the architecture, case 2).

latch_driver
~~~~~~~~~~~~

A master-slave latch of two clocked cross-coupled latches, after the thesis section on the
master-slave latch, on VDDD and VSS. Each latch is a pair of cross-coupled inverters with an
NMOS stack on each output, the clock device at the output and the data device at VSS. The
master is open while CLK is low and takes D and its complement from a local inverter. The
slave is open while CLK is high, so S and SB change only at the rising edge. S falls after a
rising edge at which D was high, which steers the cell's current to OUTP.

The stacks are strong and the PMOS keepers weak, so that the falling output is pulled down
before the rising one is let go. S and SB therefore cross low, which keeps one switch on
through every transition. A crossing at VDDD/2 would leave both switches off at every edge.

======  ===============================================
Port    Use
======  ===============================================
D       data, sampled at the rising edge of CLK
CLK     clock
S, SB   switch gate drives, rail to rail
VDDD    supply, n-well of the PMOS devices
VSS     ground, p-taps of the NMOS devices
======  ===============================================

=========================================  ==============  ====================
Devices                                    Type            W / L (um)
=========================================  ==============  ====================
XM1, XM3 (inverters for DB and CLKB)       nfet_g5v0d10v5  0.5 / 0.5
XM2, XM4                                   pfet_g5v0d10v5  1 / 0.5
XM5..XM8 (master stacks, CLKB and data)    nfet_g5v0d10v5  4 / 0.5
XM9, XM10 (master NMOS keepers)            nfet_g5v0d10v5  2 / 0.5
XM11, XM12 (master PMOS keepers)           pfet_g5v0d10v5  0.42 / 0.5
XM13..XM16 (slave stacks, CLK and data)    nfet_g5v0d10v5  4 / 0.5
XM17, XM18 (slave NMOS keepers)            nfet_g5v0d10v5  2 / 0.5
XM19, XM20 (slave PMOS keepers)            pfet_g5v0d10v5  0.42 / 0.5
=========================================  ==============  ====================

The cell is 10.47 um by 13.24 um. Its three columns hold the master latch, the two inverters
and the slave latch. The PMOS devices stand in one n-well along the top, under the VDDD rail
and its n-tap, and the NMOS devices stand on the substrate above the p-tap and the VSS rail at
the bottom. S and SB leave on met2 stripes at the top edge, and D and CLK enter on met2 at the
bottom edge. The n-well keeps half of nwell.8 from every edge.

A first sizing with PMOS keepers of 1 um length crossed at about 0.05 V after extraction. At
such a crossing both gate waveforms are nearly flat, so the crossing time followed the
coupling from the tail into S rather than the switching, and the unary cell crossed 50 ps
after the one-unit cell. The 0.5 um keepers raise the crossing to 0.08 to 0.19 V, where the
rising gate is steep.

switch_cell_16, switch_cell_8, switch_cell_4, switch_cell_2, switch_cell_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The current cell of one weight without its unit sources: ``latch_driver`` and the switch
pair of the same weight. S and SB of a binary cell also carry a dummy gate load, a
``pfet_g5v0d10v5`` capacitor with its source, drain and well on VDDD, so that its latch sees
about the unary cell's load and every weight switches at the same time.

======  ===============================================
Port    Use
======  ===============================================
TAIL    joined drains of the cell's unit sources
D, CLK  latch data and clock
VCAS    cascode gates
OUTP    output, carries the current while D was high
OUTN    output, carries the current while D was low
VDDD    latch supply
VSS     ground
======  ===============================================

========  ======================================  =======================
Cell      Load on each of S and SB (XC1, XC2)     Gate width (um)
========  ======================================  =======================
16 units  none                                    0
8 units   2 fingers of 2.2 / 0.5                  4.4
4 units   2 fingers of 3.3 / 0.5                  6.6
2 units   2 fingers of 3.85 / 0.5                 7.7
1 unit    2 fingers of 4.125 / 0.5                8.25
========  ======================================  =======================

The load is 0.55 um of gate for each unit that the cell has fewer than the unary one. A unit
of load counts for less than a unit of switch, because the capacitor to VDDD is depleted
where the switch gate is accumulated. On an earlier floorplan of the extracted cells, with both
loads on one side, 0.58 um left the binary cells up to 18.9 ps behind the unary one at ff_hot
and 0.55 um up to 14.1 ps ahead at ss_cold. The final cells spread by 6.8 to 14.7 ps over
both edges (table below). The match depends on the CLK edge: it holds for the bench's 200 ps edges,
and with 400 ps edges the review measured 25.5 ps of skew at ff_hot.

Every weight has the same outline, 16.41 um by 24.17 um, so that the cells stand in one row.
The latch is at the bottom, and the pair sits above it behind the 2 um that n-wells on
different nets need. Every shape that S and SB reach near the pair is mirror-symmetric about
the pair's middle: the latch is placed so that its S and SB stripes stand either side of
that line, the two jogs up to the switch gates are mirror images, S's load stands on the
left and SB's on the right, and both branches to the loads leave their stripes inside the
latch. The unary cell carries the same branches without loads, so that all weights have the
same wiring. Walls of li, met1 and met2 on VDDD stand 0.5 um either side of the pair.

The symmetry matters because S and SB each couple about 0.25 fF to TAIL and up to 0.14 fF to
an output. Charge coupled through a difference between them changes sign with the direction
of the transition and goes to the outputs. In the one-unit cell 1 aF of difference is about
1.6 ps of net charge against the 5 ps row. With both loads stacked on one side the one-unit
cell read 6.8 ps, and after extraction S and SB now differ by at most 1.2 aF to TAIL and
0.6 aF to the outputs.

dummy_ring
~~~~~~~~~~

One unit of dummies around the matrix, 164 for dac10. Each dummy is a ``unit_source`` whose
gate rail, drain and source are tied to its own VWELL rail by a met1 jumper, so the whole
ring is one net, VWELL. The gate and source rails stop 0.14 um short of the dummy's outline
on both sides, so that they never touch the VBIAS and VDDA rails of the matrix row beside
them, while the VWELL rail runs through and joins the rows' well ties to the n-well ring. The
dummies give the edge units of the matrix the same neighbours as the inner ones. The cell is
LVS-clean on its own (328 devices, port VWELL).

The architecture's cell table puts the dummies' sources, gates and drains on VDDA with only
the n-taps on VWELL. Drawn that way, the dummies at the ends of the rows would join the rows'
source rails to nothing but each other, the top and bottom rows of dummies would have no VDDA
at all unless straps were brought to them, and the ring's met1 could not run through. The
dummies carry no current either way, so the whole ring sits on VWELL.

nwell_ring, substrate_ring
~~~~~~~~~~~~~~~~~~~~~~~~~~

The n-well ring is a 0.5 um n+ tap loop in n-well, 0.6 um outside the dummy ring, with li,
licons, mcons and a met1 loop that reaches in to the dummy ring's outline, so that every row's
VWELL rail ends on it. Its n-well joins the matrix's and its port is VWELL. The substrate ring
is a 0.5 um p+ tap loop on VSS, 1 um outside that n-well, with the same li and met1. Neither
holds a device, and signoff's LVS refuses a schematic without one, so the two rings are
signed off inside ``dac10_sources`` only and each has a ``tool:`` row in ``signoff/pending``.
They were run through DRC on their own once, clean, while the matrix was drawn.

dac10_sources
~~~~~~~~~~~~~

The source matrix of the 10-bit array: 1024 ``unit_source`` in 8 x 8 blocks of 16, the dummy
ring, the n-well ring, the substrate ring, the VDDA feed and the VBIAS distribution. 2376
devices in all. The cell measures 144.03 um by 160.56 um, 23,125 um2 (signoff's area figure),
against the architecture's estimate of 0.045 mm2 with rings.

============  =====================================================================
Port          Use
============  =====================================================================
VDDA          supply, one met3 pin at the middle of the top edge
VBIAS         gate bias of every unit, met2 at the top edge
VSS           substrate ring, met1
TU0 to TU62   joined drains of the unary cells, in switching order, met2 at the bottom
TB0 to TB3    joined drains of the binary cells of 1, 2, 4 and 8 units, met2 at the bottom
============  =====================================================================

A unit is 7.64 um by 2.175 um, so a block of 4 x 4 units would make the matrix 244 um by
70 um. The compiler draws blocks of 2 units across and 8 down, 15.28 um by 17.4 um, which
makes it 122.24 um by 139.2 um. Each block is four 2 x 2 quads stacked up. Units abut with no
gap and each row keeps one orientation, so every VBIAS rail has the well-tie rail of the row
above on one side. On the other side, 0.29 um away, runs the row's met1 drain bar, which
carries a tail (see below).

The binary block sits at column 3, row 4 (counted from 0 at the bottom left). From the bottom,
its rows of two units hold the cells 8, 4, 8, 2, then the one-unit cell beside the spare, then
8, 4, 8. The spare's gate is on VBIAS like every unit's, and its drain is tied to VDDA.

Each unit's drain pad is joined along its row by a met1 bar to its cell's track, a 0.3 um met2
line that runs down over the blocks below to the bottom edge. A unary block uses the track of
its row's number in its left unit, and the binary cells use tracks in the right unit of the
binary block. The tracks lie between the via stacks, so the matrix needs no routing channel
between block columns, unlike the architecture's floorplan. The drain bars leave VBIAS
unshielded from the tails: the extraction gives 11.9 to 13.3 fF from each unary tail to VBIAS
(783 fF from all tails), about four times the 2.8 fF of the cell's own devices. A tail dips by
about 0.47 V during a transition, which puts about 5.6 fC into VBIAS for a while. No shield fits
between the bar and the rail (0.29 um against the 0.42 um that a met1 shield and its two
spacings need). The dynamic bench on the extracted dac10 will show what this costs, and
``signoff/pending`` lists it until then.
One met2 spine near the middle joins every row's VBIAS rail through a via and runs up to the
VBIAS pin. Above the top edge of the rings, VDDA comes in on a met3 bus 10 um tall across the
whole cell, with its one pin at the middle. One met3 strap 14.8 um wide runs from the bus down
over each block column, and every unit has a stack of one via1 and one via2 from its VDDA
rail up to the strap. The straps meet only at the bus and through the rows' VDDA rails, which
end at the matrix's edge.

The well ties form a net of their own inside the cell: every row's VWELL rail, the dummies and
the n-well ring. It joins VDDA at one place, the well tie under the VDDA pin: a met1 strap of
the least width (0.14 um) from the top side of the n-well ring to a via1 below the substrate
ring, a met2 riser over the substrate ring and under the bus, and one via2 under the pin. It
carries only the junction leakage of the units, so its resistance does not matter, and the
cell keeps one VDDA pin and has no VWELL pin. On a build with the tie left out, LVS found the
well ties as a net of their own that held the devices' bodies and the dummies' terminals and
nothing else, so no other path joins them to the source rails.

The slots hold these cells (T number in switching order, B for the binary block), top row
first, from ``descriptions/dac10.sequence``:

=====  ===  ===  ===  ===  ===  ===  ===  ===
Row     0    1    2    3    4    5    6    7
=====  ===  ===  ===  ===  ===  ===  ===  ===
7       22    4   34   15   42   49   38   54
6       26   12   60   18   50    7   44   62
5       10    3   55   30   27   32   23    0
4       43   16    2    B   21   59   56   28
3       47   19   48   39   35   14    9   41
2       51   36   53    5   24   45   13    6
1       37   61   20   58   40   29   52   33
0       31   57    8   46    1   25   11   17
=====  ===  ===  ===  ===  ===  ===  ===  ===

switch_pair_10, mos_decap, diode_mirror, aid_mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are the parts of the bias tile, each a signoff cell of its own. ``switch_pair_10`` is
the switch pair of a ten-unit weight (4.2 um switches and cascodes), drawn by the same
generator as the array's pairs. ``mos_decap`` is one PMOS capacitor of seven 5 um by 5 um
fingers on one strip, gate on TOP, drains, sources and n-well on BOTTOM through an n-tap
(about 0.50 pF, 37.98 um by 6.62 um); the tile stacks two on one net into a pair whose
n-wells merge.

``diode_mirror`` takes IREF into an NMOS diode and copies it into the replica of a unary
cell, whose units set VBIAS:

======  ==============================================================
Port    Use
======  ==============================================================
IREF    reference input, drain and gate of the diode
VBIAS   gate of the replica's units, drain of the leg
VCAS    cascode gates of the replica's switch pair
VDDA    supply, units' sources and well ties, the pair's off side
VSS     NMOS sources and p-tap, the replica's switch gate
======  ==============================================================

================  ===================================  ===============================
Device            Nets (D G S)                         W / L (um)
================  ===================================  ===============================
XD1, XD2          ND IREF VSS, IREF IREF ND            8 / 4, and 4 fingers of 8 / 1
XL1, XL2          NL IREF VSS, VBIAS IREF NL           8.025 / 4, 4 fingers of 8.025 / 1
XU1 to XU10       ``unit_source`` on VBIAS, drains T   0.42 / 3.05, two in series
XU0, XU11         dummy ``unit_source``, all on the     0.42 / 3.05, two in series
                  well tie
XP                ``switch_pair_10``: T, S on VSS,     4.2 / 0.5
                  SB on VDDA, both outputs on VBIAS
================  ===================================  ===============================

Each NMOS side is a composite on one 8 um strip: the long device at VSS, then the four
fingers of the short one, which hold the long one's drain near 0.3 V whatever the drain of
the pair is. The leg therefore copies the diode although its drain sits at VBIAS (0.95 to
1.03 V) and the diode's at its gate (1.25 to 1.32 V). A plain 8 / 4 diode and leg lost 6 %
to that difference in a schematic run, and a composite of one width with an 8 / 0.5 upper
device still 0.9 to 1.3 %.

The replica is the array's own cell: ten ``unit_source`` between two dummies, joined at T,
behind a switch pair whose switch is on (gate at 0 V) and whose cascode takes VCAS. Its units
therefore run at the tail voltage of a unary cell at full scale, 1.40 to 1.67 V, and not at
Vsd = Vsg as a plain diode would. The units' well ties join the row's VDDA rail beside the
point where the mirror's VDDA stripe lands on it, so the replica's bodies sit at the tile's
own supply, as the matrix's sit at its pin.

The legs are 25 nm (0.31 %) wider than the diode, because the matrix's units sit further below
the VDDA pin than the replica's and carry less at the same VBIAS. The trim was derived from
the sources bench on the extracted matrix with the well tie apart. With the 15 nm of the first
tile the mean matched unary cell read 31.947, 31.924 and 31.978 uA (tt, ss_cold, ff_hot), so
without a trim it would read 0.35, 0.42 and 0.26 % under 32 uA. The trim takes the middle of
the extremes, 0.34 %, on the 5 nm grid of the 8 um fingers, and the cell then reads 31.984,
31.960 and 32.015 uA, within 0.12 % of 32 uA against the 0.3 % of unary_current. About
0.14 % of the deficit at tt is the 0.441 ohm that the extraction puts between the pin and the
bus (see VDDA feed), so with the bus drawn into the extraction as a ladder the cell read
32.028 uA at tt; ``signoff/pending`` lists this, and dac10's feed will set the final trim.

``aid_mirror`` (ports GA GN AID AIDB AIDD VBIAS VCAS VDDA VSS) is the same row with its units
on GA and its pair's switch on AIDB, a leg on GN whose drain reaches VBIAS through an NMOS
switch (1 / 0.5 um) on AID, and XKT (PMOS 0.42 / 0.5 um), which parks the row's tail at VDDA
once AIDD falls. Without it the tail and the pair's n-well floated 0.4 V above VDDA after the
window. The mirrors are 91.68 um wide and 13.275 um (diode_mirror) and 13.29 um (aid_mirror)
tall, with every port a met2 stripe that ends on the top edge. A unit test holds the strips of the diode, the leg and the
aid leg alike but for the leg's width.

bias_tile
~~~~~~~~~

The bias tile takes the 20 uA reference, sets VBIAS for 2 uA a unit and VCAS for the
cascodes, and holds both off in power-down. It measures 103.79 um by 140.385 um
(14,571 um2), against the architecture's estimate of 0.01 mm2.

======  ===============================================================================
Port    Use
======  ===============================================================================
IREF    20 uA reference into the diode
PD      power-down, active high, VDDA logic levels
VBIAS   gate bias of the units, met3 between two VSS tracks
VCAS    cascode gate bias, met3 between two VSS tracks
VDDA    supply
VSS     ground and substrate
======  ===============================================================================

=====================  =================================================================
Part                   Contents
=====================  =================================================================
diode_mirror           input diode, leg and replica, as above
3 x aid_mirror         start-up aid: three more replicas and legs
VCAS branch            XC1, XC2: the composite at a fifth of the width (1.6 um fingers),
                       about 2.6 uA; XE (0.55 / 0.5) on PD and XS1 to XS4
                       (0.55 / 3.05) in series from VDDA, gates and last drain on VCAS
power-down             XPI (2 / 0.5) IREF to VSS, XPB (1 / 0.5) VBIAS to VDDA on PDB,
                       XPC (1 / 0.5) VCAS to VSS, inverter XI0N, XI0P for PDB
aid window             XTR (1 / 0.5) holds TM at VSS in power-down; XT1, XT2
                       (0.42 / 20 in series, gates at VSS) charge TM into two mos_decap;
                       a 4 um long inverter to TMB, whose crowbar current stays small while
                       TM ramps, then DONE, AID = NOR(PD, DONE), and inverters to AIDB and
                       AIDD
aid gates              XGS joins GA to VBIAS and XNS joins GN to IREF while AID is high;
                       XGP parks GA at VDDA on AIDD, XNQ parks GN at VSS on AIDB, and each
                       row's XKT parks its tail at VDDA on AIDD
decoupling             10 mos_decap on VBIAS to VDDA (4.96 pF), 4 on VCAS to VSS
                       (1.98 pF)
=====================  =================================================================

VCAS is VDDA less the Vsg of the four-device stack at about 2.6 uA, 0.19 to 0.21 V, which
follows the units' Vsg over the corners. With 0.51 V on each output the cascodes stay
saturated: the cell16 bench moves its output from 0.51 to 0.41 V and the cell current
changes by under 0.01 % at every corner (row ``cascode_saturation``, at most 0.1 %).

Power-down states, from the bias bench on the extracted tile (a 16-unit cell on the tile
draws no current in power-down):

=======  =========================  ======================  ======================
Net      PD low                     PD high                 Set by
=======  =========================  ======================  ======================
IREF     1.25 to 1.32 V             26 to 36 mV             XPI
VBIAS    0.95 to 1.03 V             3.30 V (VDDA)           XPB
VCAS     0.19 to 0.21 V             0.2 mV                  XPC, XE off
TM       VDDA                       VSS                     XTR
AID      VSS after the window       VSS                     NOR
GA, GN   VDDA, VSS                  VDDA, VSS               XGP, XNQ
aid      VDDA                       VDDA                    XKT
tails
=======  =========================  ======================  ======================

The tile draws 22.5 to 22.9 uA from VDDA when running (the replica's 20 uA and the VCAS
branch; the reference's 20 uA come through IREF) and 0.7 to 0.9 uA in power-down, which is
the window charger working against XTR.

Start-up. When PD falls, VBIAS starts at VDDA and every unit is off. For a window of 2.0 to
2.2 us the aid joins the three aid rows to VBIAS and IREF, so that four legs pull four
replicas: the reference and the replica are multiplied together, the operating point of
VBIAS is the same, and the slew and the time constant are four times shorter. At the end of
the window the rows are parked, and the hand-over step that remains decays with the unaided
time constant. The order of the hand-over was chosen by schematic runs: a row whose pair
stayed on let its tail discharge through the cascode into VBIAS (-2.6 % of the current a few
tens of ns later), and legs that kept their gates on IREF kicked the diode's gate when their
drains fell (-2.1 %). With the pair switched off on AIDB, the units' gates parked on GA and
the legs' gates parked on GN, the step is about 0.5 %.

The VBIAS line's 1/gm and its capacitance set the flicker-noise filter of the bias. Its corner
from an AC run of the sources bench is printed as ``vbias_corner_khz``.

clock_buffer
~~~~~~~~~~~~

Two inverters in series, A to Z, on one NMOS strip and one PMOS strip with shared gates. The
first stage is one finger, the second six, every finger 3.5 um (NMOS) or 5 um (PMOS) wide at
0.5 um. The sources are strapped in met1 to the rails, and the rails lie at the latch
driver's heights (VSS 0 to 0.67 um, VDDD 11.615 to 13.235 um), so that a buffer abuts a row
of switch cells and their rails join. The cell is 8.48 um by 13.235 um.

======  ==============================
Port    Use
======  ==============================
A       input, met1 pad for a via
Z       output, met1 bar over the gap
VDDD    supply rail
VSS     ground rail
======  ==============================

The sizes come from a schematic study of one buffer a row, with 8 latch_driver loads and a
1 um met3 rib of 135 um: 100 to 104 ps from 20 to 80 % at tt, ss_cold and ff_hot. The first stage drives
six times its own gate, and its slow output (170 to 350 ps) limits the second; more fingers
made the latch edge slower, and a wider cell would not fit the switch block's gutter. The
hot corners are the slow ones for these devices at 3.3 V: at ss and 125 C, which is not a
corner of the specification, the same tree gave 149 ps. The extracted rows carry more than
the study's load (about 66 fF of rib and stub wiring where the study had 14 fF), so the
switch block places two buffers on each row.

dac10_switches
~~~~~~~~~~~~~~

The 67 switch cells under the matrix, with the buffered clock tree, the output buses, the
VCAS lines and the tail band. The block is as wide as the matrix, 144.03 um, so that dac10
stacks the two with their tail pins in line.

=======================  ==============================================================
Port                     Use
=======================  ==============================================================
TU0 to TU62, TB0 to TB3  tails, met2 pins on the top edge under the matrix's pins
T0 to T62, B0 to B3      data of the cell with the same tail, met4 pins on the bottom edge
CLK                      clock, met2 pin on the bottom edge
VCAS                     cascode bias, met4 pin on the right edge at the top
IOUTP, IOUTN             outputs, met4 pins on the bottom edge at the right
VDDD                     latch and clock supply, met5 pin on the bottom edge
VSS                      ground, met5 pin on the bottom edge
=======================  ==============================================================

Floorplan. Eight columns of switch cells at the cell's own pitch (8 x 16.41 um) stand in nine
rows, 72 slots, between a gutter of 11.38 um at the left and 1.37 um at the right. The block is
144.03 um by 300.855 um, 43,332 um2 (signoff's area figure), against the architecture's estimate
of about 0.031 mm2 with a 15 um tail band. The difference is the two buffers a row, which need
26.47 um of the row's height in the gutter, the channels of 2.4 and 2.9 um between the rows,
and the band of the root buffers at the bottom. The matrix's
unary tail pins stand in eight groups, one over each block column, and each group feeds the
column under it. The binary cells take the top slot of columns 3, 4, 2 and 5 (8, 4, 2 and 1
units), the unary cells of each group fill the rows below in the order of their pins, and the
remaining five slots, all in row 0, hold dummies: unary cells with D, TAIL and both outputs on
VSS, so that every row has eight latches on its clock. From the bottom, the block holds a band
with the two root buffers and two ``mos_decap`` on VCAS, then for each row a channel of 2.4 um,
the row of cells (24.165 um) and a channel of 2.9 um, and at the top the tail band.

=================  =========  ==============================================================
Part               Layer      Place
=================  =========  ==============================================================
D jog              met3       0.5 um under its row, from the cell's data track to its D pin
clock rib          met3       1.25 um under its row, 0.5 um wide, one via2 on each CLK pin
channel shield     met3       2.1 um under its row on VSS, between the rib and the buses
OUTP, OUTN buses   met3       over each row, 1 um wide each, to the trunks at the right
VCAS line          met3       through each row over the cells' VCAS bars
data tracks        met4       0.3 to 6.3 um of each column, straight up from the bottom edge
shield             met4       6.6 to 7.0 um of each column on VSS, tied to every row's rail
tail tracks        met4       7.3 to 13.3 um of each column, down from the tail band
IOUTP, IOUTN       met4       trunks over the free part of column 7
VCAS trunk         met4       in the right gutter, with via3 onto every VCAS line
supply trunks      met2-met4  VSS and VDDD in the left gutter, tied to every rail
supply straps      met5       VSS 2.4 um and VDDD 7 um wide over the left gutter
=================  =========  ==============================================================

Each column's data track and tail track of a row sit at the row's own offset, so that no two
cells share a track. The tail band above the last row carries each tail from its pin on a met2
stub down to a met3 track and across to its column's met4 track; tracks are shared by tails
that do not overlap (a left-edge assignment). A tail wire adds capacitance to its cell's tail
node and to its neighbours, and the longest, to row 0, runs about 270 um over the block: the
tails carry 10 fF (row 8) to 67 fF (row 0) of wiring each, up to 47 fF of it to other tails.
The review of the block found that this spread moves a unary cell's switching time by 82 to
96 ps, which the switch block bench can't see (``codtile:miss:tail_capacitance_spread``). The shields keep the
data tracks, which change every period, away from the tails, and the channel shield keeps the
data jogs and the rib away from the output buses of the row below.

Clock tree. The CLK pin feeds two root buffers in parallel, the second mirrored above the
first so that their VDDD rails lie on each other. Their output drives a met4 spine, 2.95 um
wide (just under the width at which met4 needs 0.4 um of space), up the left gutter. In each
row two more buffers, stacked the same way, take the spine and drive the row's rib, which
reaches the eight latches. Every rib has the same length, load and buffers. With a 1 um spine
row 0 switched about 5 ps ahead of the rows above it.

Supplies. The rows' met1 rails join the cells and the buffers. In the left gutter, trunks on
met2, met3 and met4 (1 um each) are tied to every rail, and met5 straps over the gutter (VSS
4.5 um, VDDD 5.1 um wide) reach the VSS trunk and the buffers' VDDD rails through via4 stacks.
The pins are the straps' feet, so dac10 must bring VDDD and VSS on met5.
With the first drawing, met2 trunks alone, the rising edge at the latches slowed from 240 ps
in row 0 to 361 ps in row 8 and the arrivals spread by 31 ps, because every buffer's current
came up the trunk.

Switching sequence
------------------

``codtile sequence`` orders the 63 unary blocks so that gradients of the unit current cancel.
Every unit's current is taken as 1 + g(xn, yn) at its gate centre, with xn and yn its position
normalised to the matrix's half-width and half-height (the outline of the 1024 units), so that
the tall and the wide direction weigh alike. Code k takes the first k / 16 unary cells in
sequence order and the binary cells of its low bits. The figure of a profile is the largest
endpoint-fit INL over all 1024 codes, and every profile must stay at or below 0.25 LSB.

=========  ==========================  ====================
Profile    g(xn, yn)                   Meaning
=========  ==========================  ====================
x, y       0.005 xn, 0.005 yn          1 % end to end
x + y      0.0025 (xn + yn)            1 % corner to corner
x - y      0.0025 (xn - yn)            1 % corner to corner
x squared  0.01 xn^2                   1 % centre to edge
y squared  0.01 yn^2                   1 % centre to edge
bowl       0.005 (xn^2 + yn^2)         1 % centre to corner
=========  ==========================  ====================

The search anneals from a shuffle drawn from the description's seed, with swaps and moves of
one cell, for the description's number of trials (seed 1, 200,000 trials, about 0.12 s). It
writes ``descriptions/dac10.sequence``, which the tiler and the netlister both read, and
``make`` runs it again into ``build/sequence`` so that signoff's rebuilt check holds the
committed file to it. ``codtile sequence DESCRIPTION --check FILE`` judges a given order.

=========  ================  ================  =============================
Profile    dac10 (LSB)       Raster (LSB)      Raster, architecture (LSB)
=========  ================  ================  =============================
x          0.080             0.170             0.17
y          0.080             1.280             1.28
x + y      0.060             0.700             0.70
x - y      0.060             0.640             0.64
x squared  0.080             0.128             0.13
y squared  0.087             0.646             0.64
bowl       0.070             0.343             0.34
=========  ================  ================  =============================

The dac10 column is the committed sequence and the raster column the test case
``tests/cases/sequence/raster.sequence`` (T0 at the bottom left, row by row, the binary slot
left out), both from ``codtile sequence``. The 4 x 4 grid of ``tests/cases/descriptions/eight_bits.toml``
reaches 0.078 LSB.

VDDA feed
---------

0.2 % of spread at gm/I of 1.65 /V is 1.2 mV between the best and the worst fed cell, and the
feed is sized for under 0.05 %. ``characterisation/feed_network.py`` solves the resistor
network of the bus, the straps, the via stacks and the rows' source rails as drawn, with the
unit's rails read from its LEF and the sheet and via resistances of the kit's Magic tech file
(style ngspice(), the nominal one: metal1 and metal2 125, metal3 47 mohm per square, via1 4.5
and via2 3.41 ohm per cut), 2 uA in every unit and the pin as an ideal source. The rows'
source rails end at the matrix's edge, and the well ties carry no current, so they are left
out. Its report, ``characterisation/feed_network.txt``, is generated and committed, and
signoff's rebuilt check holds it to the copy that ``make test`` writes.

==============  ============  ====================  ==================  =============
Feed            Nodes         Largest drop (mV)     Spread (%)          Limit (%)
==============  ============  ====================  ==================  =============
as drawn        3,543         0.361                 0.0146              under 0.05
feed_strap      1,161         42.0                  1.09                over 0.2
==============  ============  ====================  ==================  =============

In the feed_strap copy the straps and the units' via2 cuts are gone, the dummies' source rails
run to their outlines and their well-tie rails stop short, so the n-well ring's met1 carries
VDDA to both ends of every row, and the bus reaches the ring only through the well tie: one
via2, the met2 riser, one via1 and the 0.14 um met1 strap, 13.5 ohm in all. The model leaves
out the n-well, the met2 pads of the via stacks, the dummy rows' rails and the spreading of
current where a rail or the tie meets the ring.

Signoff's "rc" extraction carries the feed's drop on the source rails alone since the well
ties were taken off them: the sources bench reads 0.0077, 0.0087 and 0.0063 % of spread
(tt, ss_cold, ff_hot) as drawn, and 0.51, 0.57 and 0.45 % for the feed_strap copy, which the
spread row catches at every corner. Before, with the taps on the source rails, the same runs
read 0.0060, 0.0068 and 0.0048 % and 0.124 % at tt for the copy. The extraction still reads
about half of the calculation, for two reasons found by the review of the well tie. Magic
reduces the 10 um met3 bus to one node, 0.441 ohm from the pin and 0.05 to 0.06 ohm from each
strap, so the straps' tops sit within a few microvolts of each other; with that node replaced
by a ladder of the bus's sheet the deck read 0.0141 % at tt. In the feed_strap copy the
ring's own n-taps join the extracted n-well to the feed, and the well carries about 40 % of
the current from the top of the matrix to the bottom. spread_check therefore fails at tt
(0.53 times the calculation) and stays in ``signoff/pending`` with a ``tool:`` reason, and the
calculation stands in for the clean figure.

A second look at the drop compares the extracted VDDA voltage at four source contacts with
the calculation (``make feed-points``, about four minutes of one core). The four units are
the nearest and the farthest from the pin's centre in the nearest block column (4) and the
farthest (0). ``characterisation/feed_points.py`` finds each unit's upper device in the
extracted netlist by the place in its inner node's name, runs one operating point at tt with
VDDA 3.3 V at the pin, VBIAS 0.983 V and every tail at 1.58 V, and scales the calculation by
the simulated unit current. The calculation adds the unit's own path (mcon 9.3, li 31.2 and
licon 585 ohm, 1.25 mV at 2 uA) to the rail's drop.

=========================  =========================  ==========  =========  =====
Unit                       Place                      Calculated  Extracted  Ratio
                                                      (mV)        (mV)
=========================  =========================  ==========  =========  =====
unit 14 of block [4, 7]    nearest column, nearest    1.510       2.309      1.529
unit 1 of block [4, 0]     nearest column, farthest   1.584       2.369      1.496
unit 15 of block [0, 7]    farthest column, nearest   1.563       2.312      1.480
unit 0 of block [0, 0]     farthest column, farthest  1.610       2.373      1.474
=========================  =========================  ==========  =========  =====

The run (``make feed-points`` on this release, 194 s for the script) read a mean unit current
of 1.9965 uA, so the calculation is scaled by 0.9982. The extracted drop is 1.47 to 1.53 times
the calculated one, outside the 30 % that the check allows, and ``signoff/pending`` lists the
miss. The 0.441 ohm between the pin and the bus gives every unit 0.90 mV that the calculation
puts at about 0.10 mV. A linear solve of the extracted VDDA network with 2 uA in every unit
reproduced the drops, and without that resistor it put them at 0.90 to 0.93 of the
calculation; the unit's own path reads 1.39 mV there against 1.25 mV.

Matching
--------

The ``sources`` bench runs the extracted ``dac10_sources`` ("rc") with 3.3 V at its one VDDA
pin. VBIAS and VCAS come from the extracted ``bias_tile`` ("rc") on an ideal 20 uA reference.
The tails are held by ideal sources at the tail voltage of a cell16 circuit on the same
VBIAS and VCAS (16 ``unit_source``, ``switch_pair_16`` with both outputs at 0.51 V), so that
each corner and each sample sets its own. One operating point with KLU gives
the 67 cell currents, which the deck writes in sequence order. ``benches/linearity.py`` builds
the 1024 code currents (the first code / 16 unary cells in sequence order and the binary cells
of the low bits), and prints endpoint-fit INL and DNL and the figures below. Matched runs
(no mismatch seed) also print inl_matched_lsb and dnl_matched_lsb.

==================  ===================================================================
Figure              Meaning
==================  ===================================================================
inl_max_lsb         largest endpoint-fit INL over the 1024 codes, in magnitude
dnl_max_lsb         largest DNL over the 1023 steps, in magnitude
inl_pass, dnl_pass  1 when the figure above is below 1 LSB
unit_sigma_pct      four times the relative sigma of the 63 unary cells
unary_spread_pct    largest minus smallest unary cell, over the mean
reference_ratio     mean unary cell over the cell16 cell on the same VBIAS
unary_ua            mean matched unary cell
vbias_corner_khz    frequency at which VBIAS's response to the reference falls by 3 dB,
                    from an AC sweep of five points a decade (matched runs)
==================  ===================================================================

The matched runs also give the VBIAS corner cross-check. One AC sweep gives the replica's
composite transconductance, as the inverse of VBIAS's response to IREF at 1 kHz, and the gate
capacitance of one unit and of one ``mos_decap`` at 100 kHz, each driven by its own source at
the bias point. The DC sweep of IREF over 19.8 and 20.2 uA that the deck used before read the
same 26.559 uS at tt. ``benches/vbias.py`` adds the extracted wiring
capacitance of the VBIAS net in ``dac10_sources`` and ``bias_tile`` (every capacitor with one
end on a VBIAS piece), ten ``mos_decap`` and 1034 gate loads (the matrix's 1024 units and the
replica's ten), and prints gm / (2 pi C) and its ratio to the AC corner. A run loads the
extracted matrix in about 26 s and finds its operating point in about 5 s, and the AC sweep
adds about 15 s (44 to 49 s a matched run in the last sign-off), so the mismatch samples stop
after the cell currents, and the script prints nothing for them.

=================  ============================  ==============  ===================
Project row        Figure                        Limit           Meaning
=================  ============================  ==============  ===================
inl_matched        inl_matched_lsb               at most 1 LSB   matched INL
dnl_matched        dnl_matched_lsb               at most 1 LSB   matched DNL
reference_check    reference_ratio               0.99 to 1.01    one cell against a
                                                                 cell16 circuit on
                                                                 the same VBIAS
reference_current  reference_ua at tt            31.775 to       the deck's reference
_check                                           32.417 uA       against the bias
                                                                 bench's cell
                                                                 (32.096 uA)
unary_current      unary_ua                      31.904 to       32 uA within 0.3 %
                                                 32.096 uA
vbias_corner       vbias_corner_ratio            0.75 to 1.25    gm / (2 pi C) against
_check                                                           the AC corner
unit_sigma_check   unit_sigma_pct, 40 samples    0.992 to 1.488  the unit fit's 1.24 %
                   at tt                         %               within 20 %
spread_check       unary_spread_pct at tt        0.0088 to       the feed
                                                 0.0234 %        calculation's
                                                                 0.0146 % within
                                                                 0.6 to 1.6 times
=================  ============================  ==============  ===================

The figures below come from ``signoff run signoff/dac10.toml`` on this release's layouts (the
well tie apart, legs trimmed 25 nm), 40 samples a corner.

=======  ==========  =========  ==========  ==========  ==============  ==============
Corner   Cell (uA)   Reference  Spread (%)  Matched     INL max (LSB),  DNL max (LSB),
         matched     ratio      matched     INL / DNL   40 samples      40 samples
                                            (LSB)
=======  ==========  =========  ==========  ==========  ==============  ==============
tt       31.984      0.99541    0.0077      0.0008 /    0.18 to 0.69    0.10 to 0.23
                                            0.0007
ss_cold  31.960      0.99492    0.0087      0.0009 /    0.20 to 0.77    0.11 to 0.25
                                            0.0007
ff_hot   32.015      0.99594    0.0063      0.0007 /    0.15 to 0.61    0.08 to 0.20
                                            0.0005
=======  ==========  =========  ==========  ==========  ==============  ==============

Every sample at every corner keeps INL and DNL below 1 LSB, so inl_yield and dnl_yield are 1.
unit_sigma_pct averages 1.232 % over the 40 samples at tt (0.99 to 1.45 %), against 1.236 %
from the unit fit's own run and the 1.5 % of the stretch row. The matrix cells sit 0.41 to
0.51 % below the cell16 reference on the same VBIAS, because the reference's units take their
supply straight from the ideal source while the matrix's sit behind the feed and the
extraction's 0.441 ohm at the pin. Each unit's own source contact (one licon of 585 ohm) and li
drop about 1.4 mV more, but the replica in the tile and the reference cell use the same cell.

The feed_strap copy reads 0.512, 0.567 and 0.454 % of spread (tt, ss_cold, ff_hot) on its
extracted netlist, over the 0.2 % limit, and its mean unary cell 30.37 to 30.73 uA, 4.4 to
5.5 % under the reference, which reference_check catches too. The calculation gives 1.09 % for
that copy; see the VDDA feed section for why the extraction reads less.

The extracted matrix holds 51,722 resistors (84,965 while every tap joined the source rails).
The bench costs 123 runs (3 matched, 120 with mismatch). In the sign-off run of this release on
8 cores a run took 43 s on average under the full load, 88 core-minutes in all.

Unit source sizing
------------------

Matching budget
~~~~~~~~~~~~~~~

Without DEM, the INL of an N-bit array has sigma(INL) = sqrt(2^(N-2) - 1) sigma(Iu)/Iu in
LSB, and 3 sigma must stay below 1 LSB. ``codtile budget`` recomputes the bound from the
description and holds the unit fit to it.

====  ======================  ===============================
Bits  Required sigma(Iu)/Iu   Hand value
====  ======================  ===============================
10    2.087 %                 1 / (3 sqrt(255)) = 2.0874 %
8     4.200 %                 1 / (3 sqrt(63)) = 4.1996 %
====  ======================  ===============================

Note that the 4.17 % often quoted for 8 bits is 1 / (3 sqrt(64)), which drops the -1 under the
root. The code and its tests use the formula.

Unit fit
~~~~~~~~

``characterisation/unit_fit.py`` runs fixed-seed Monte Carlo of two-device stacks at tt_mm,
27 C, 2 uA and a Vsd of 1.6 V, with 400 samples a size, one ngspice thread a run and one run
folder a worker under ``build/characterisation``. A nominal sweep gives the gate voltage for
2 uA and gm/I of every size. The script fits sigma(I)/I = (gm/I) A / sqrt(W Ltotal), picks the
smallest gate area whose fitted sigma meets 1.2 %, and checks that size with one more
400-sample run. Its result, ``characterisation/unit_fit.toml``, is generated and committed,
and ``descriptions/dac10.toml`` takes the unit size from it. ``make fit`` reruns it in about
two minutes; CI does not.

=============  ========  ====  =========  ==========  ==========  ========
W, L (um)      Samples   Seed  sigma (%)  Fitted (%)  gm/I (1/V)  Vsg (V)
=============  ========  ====  =========  ==========  ==========  ========
0.5, 1.5       400       101   2.386      2.507       2.150       1.773
0.5, 3.0       400       102   1.239      1.196       1.451       2.198
0.5, 4.5       400       103   0.840      0.768       1.141       2.531
1.0, 3.0       400       104   1.155      1.218       2.089       1.832
0.42, 3.05     400       105   1.236      1.180       1.323       2.316
=============  ========  ====  =========  ==========  ==========  ========

L is per device. The fitted A is 14.28 mV um, 19 % above the kit's 12 mV um, because the two
devices of a stack do not weigh equally: the saturated lower device sets most of the current. The chosen
size (0.42 um by 3.05 um, 6.1 um in total) reads 1.18 % on the fit and 1.24 % in its own run,
against 1.5 % for the stretch row and 2.087 % for the budget. The fit reads low for long
devices, by up to 9 % at 0.5 um by 4.5 um.

Measured headroom
-----------------

The ``cell16`` bench is one unary cell at full scale: 16 ``unit_source`` on one tail, one
``switch_pair_16`` with S at 0 V and SB at VDDA, and both outputs held at 0.51 V, the full-scale
voltage on 250 ohm. VBIAS comes from one diode-connected ``unit_source`` fed by an ideal
2 uA sink, and VCAS comes from the extracted bias tile. The knee is the Vsd at which
a separate probe unit falls 1 % below the line through its currents at 2.0 V and 2.2 V.

The figures below come from ``signoff run signoff/dac10.toml`` on the netlists that signoff
extracted from this release's layouts (parasitics "c", the bias tile "rc").

=========  ========  ============  ========  ==========  ===============  =============
Corner     Tail (V)  Unit Vsd (V)  Knee (V)  Margin (V)  Cascode Vsd (V)  Cell (uA)
=========  ========  ============  ========  ==========  ===============  =============
tt         1.546     1.754         1.140     0.614       0.934            31.78
ss_cold    1.665     1.635         1.039     0.596       1.067            31.72
ff_hot     1.399     1.901         1.299     0.602       0.772            31.83
=========  ========  ============  ========  ==========  ===============  =============

The unary switches are 6.72 um wide in this release, against 6 um in the first cells, which
lowers the tail by about 30 mV. The margin over the knee is at least 0.59 V at every corner, and the project's row
``knee_margin`` holds it at 0.3 V or more. The highest knee is at ff_hot, not ss_cold. The
cell carries 0.6 to 0.9 % less than 16 x 2 uA because the replica runs at Vsd = Vsg (2.2 to
2.3 V) while the cell's units sit at 1.6 to 1.9 V. The bias tile's replica therefore runs
behind a switch pair, at the cell's own tail voltage. Moving the output from 0.51 to 0.41 V
changes the cell current by -0.005 to -0.008 % (output_step_pct), which the project's row
``cascode_saturation`` holds within 0.1 %.

Switch cell bench
-----------------

The ``switch_cell`` bench runs the switch cell of every weight on its own extracted unit
sources, each unit a separate instance, with both outputs held at 0.51 V. VBIAS comes from
cell16's one-unit replica, with a 1 nF capacitor standing in for the array's decoupled VBIAS
line (about 14 pF behind the bias tile), and VCAS comes from the extracted bias tile, whose
own 2 pF of decoupling holds it through the transitions. CLK runs at 50 MHz with 200 ps edges, and D changes at the falling edges, so S rises at
the rising edge at 45 ns and falls at the one at 65 ns. A second switch pair of every weight,
on units of its own, has its gates held by sources for the operating points.

=======================  ====================================================================
Figure                   Meaning
=======================  ====================================================================
crossing_v               voltage at which S and SB cross, the higher of the two edges
static_pct               cell current with both gates held at the crossing voltage, in % of
                         the settled current, the lower of the two edges
transition_ps            integral of OUTP plus OUTN current over one clock period from 0.5 ns
                         before the edge, less the settled current times the period, in ps of
                         settled current; of the two edges the one larger in magnitude
tail_mv                  settled tail voltage less that of the unary cell
delay_ps                 rising CLK edge at VDDD/2 to the crossing, the later of the two edges
weight_skew_ps           largest less smallest delay over the weights and both edges, because
                         at a major carry the unary cells and the binary ones switch on
                         opposite edges
transition_ratio         the unary cell's mean charge of the two edges over the hand estimate
transition_odd_error_ps  the one-unit cell's half difference between its two edges' charges,
                         less the hand estimate of that part
=======================  ====================================================================

The settled current and tail voltage come from the held pairs, steering to OUTP, in an
operating point before the transient. With "c" parasitics a switch cell carries the same
DC current, and its own latches may rest anywhere before the first clock edge. The transition
window holds the whole period, because the newly off side's inner node (XN or XP) bleeds its
charge to the output through the cascode for many nanoseconds. ``benches/switch_cell.py``
takes the worst of the two edges and the skew and prints ``crossing_v``, ``static_pct`` and
``transition_ps`` once for each weight, so that signoff holds every weight to the rows.

========================  ====================================  =============
Project row               Figure                                Limit
========================  ====================================  =============
crossing                  crossing_v                            at most 0.3 V
static_current            static_pct                            at least 95 %
transition_charge         transition_ps                         -5 to 5 ps
held_transition_charge    switch_cell_hold.held_transition_ps   -5 to 5 ps
weight_skew               weight_skew_ps                        at most 20 ps
transition_cross_check    transition_ratio                      0.7 to 1.4
transition_odd_check      transition_odd_error_ps               -1 to 1 ps
========================  ====================================  =============

The figures below come from ``signoff run signoff/dac10.toml`` on the netlists that signoff
extracted from this release's layouts (parasitics "c", the bias tile "rc").

=======  ======  ============  ==========  ===============  =========  ==========
Corner   Weight  Crossing (V)  Static (%)  Transition (ps)  Tail (mV)  Delay (ps)
=======  ======  ============  ==========  ===============  =========  ==========
tt       16      0.105         100.18      1.88             0          208.2
tt       8       0.127         100.18      2.06             -0.8       206.9
tt       4       0.142         100.17      2.38             -19.9      206.0
tt       2       0.149         100.16      2.55             -55.8      206.0
tt       1       0.153         100.15      3.42             -83.1      206.2
ss_cold  16      0.080         100.17      2.15             0          196.5
ss_cold  8       0.100         100.17      2.30             +4.9       190.6
ss_cold  4       0.115         100.17      2.70             -7.3       188.0
ss_cold  2       0.123         100.17      2.86             -30.3      187.3
ss_cold  1       0.127         100.16      3.75             -40.5      187.2
ff_hot   16      0.145         100.21      1.39             0          232.8
ff_hot   8       0.167         100.20      1.49             -12.0      237.8
ff_hot   4       0.181         100.19      1.96             -39.7      239.3
ff_hot   2       0.188         100.18      2.01             -87.3      240.4
ff_hot   1       0.192         100.16      3.24             -131.8     241.1
=======  ======  ============  ==========  ===============  =========  ==========

==========  =========  ==============  ==========  ===========  ===========  ============
Corner      Skew (ps)  Unary hand      Transition  One-unit     One-unit     Odd error
                       estimate (ps)   ratio       odd (ps)     hand (ps)    (ps)
==========  =========  ==============  ==========  ===========  ===========  ============
tt          6.5        2.03            0.92        2.03         2.07         -0.05
ss_cold     12.5       2.18            0.98        2.02         2.08         -0.06
ff_hot      14.7       1.22            1.07        2.12         2.07         0.06
==========  =========  ==============  ==========  ===========  ===========  ============

Both gates at the crossing keep slightly more than the settled current, because the tail
then sits lower and the units see more Vsd. The charge of the one-unit cell differs between
its two edges by about 4 ps (-0.6 and +3.4 ps at tt). That part changes sign with the
direction of the transition and comes from the remaining difference of about 1.2 aF between
the coupling of S and of SB to the pair's nets (TAIL, XP, XN, OUTP and OUTN), so it is the
part that the layout's symmetry holds down. The post script reads that difference from the
extracted netlist and prints 3.3 V times it over the cell current as the hand estimate of
half the difference between the edges.

Most of the net charge is the extra current that the units give while the falling gate
holds the tail down. At tt the unary tail dips by 0.55 V, an area of 0.12 V ns, and the units'
output conductance turns that into charge. The post script estimates it with that hand
model from the unary tail waveform, which the deck writes, and from one unit's current
against its Vsd, which a DC sweep of a lone unit gives in the same deck. A coupled charge that changes sign with the
edge cancels in the mean of the two edges, so the check compares means. A doubled charge
would read 2 and a negated one -1.

The ``switch_cell_hold`` bench runs the unary and the one-unit cell with D held for 400 ns
before each side turns on, once for OUTP and once for OUTN, and prints each charge as
``held_transition_ps``. While a side is off, its cascode keeps conducting until its source
has sunk to about VCAS plus a threshold, and the next turn-on must charge it back from the
tail. The cells read -6.8 to -18.5 ps, worst in the one-unit cell at ff_hot, so they meet the
5 ps row only when every period toggles. The row stands in ``signoff/pending`` until the
switch pair gets a keep-alive current or a clamp on the cascode source.

=======  ==============  ==============  ==============  ==============
Corner   16 units, OUTP  16 units, OUTN  1 unit, OUTP    1 unit, OUTN
=======  ==============  ==============  ==============  ==============
tt       -10.8 ps        -11.1 ps        -10.4 ps        -14.6 ps
ss_cold  -7.6 ps         -7.3 ps         -6.8 ps         -10.7 ps
ff_hot   -16.3 ps        -16.9 ps        -14.0 ps        -18.5 ps
=======  ==============  ==============  ==============  ==============

The switch_cell deck integrates with gear at 5 ps steps. An earlier study read them within
0.14 ps of trapezoidal runs at 1 ps steps at all three corners; trapezoidal runs at 5 ps
steps were 0.6 ps off at ff_hot, and bypass=1 gave the unary cell 17 ps instead of 2.3 ps, so
the deck leaves bypass off. The hold deck uses 10 ps steps. Every simulation runs with KLU,
which halved the switch_cell transient against the default solver with the same figures.

Neither step could be coarsened. Against five times finer runs, at every corner, some
charge moved by more than 0.2 ps, and at tt and ss_cold the delays moved by more than
0.5 ps:

============  ==========  ==========  ================================================
Bench         Candidate   Reference   Largest move
============  ==========  ==========  ================================================
switch_cell   25 ps       5 ps        unary charge +3.2 ps, delay -4.1 ps (ff_hot, tt)
switch_cell   10 ps       2 ps        unary charge +1.1 ps, delay -1.5 ps (ss_cold)
hold          50 ps       10 ps       +3.9 ps (16 units, OUTP, ff_hot)
hold          20 ps       4 ps        +2.5 ps (16 units, OUTP, tt)
============  ==========  ==========  ================================================

The steps in use are not settled either. The switch_cell deck's 5 ps read within 0.42 ps
of 2 ps runs on every charge, and its transition_ratio moved by 0.086 at ff_hot; the hold
deck's 10 ps read up to 1.02 ps off 4 ps runs. Every row that these benches judge passes or
fails the same way at both steps, and the miss is listed as ``codtile:miss:switch_steps``.
With an ideal VCAS at the tile's 0.1917 V the switch_cell transient at tt took 84 s instead of
424 s, because the bias tile's "rc" netlist enlarges every time step, and the unary charge
moved by up to 0.19 ps; the bench keeps the tile.

Switch block bench
------------------

The ``switches`` bench runs the extracted switch block ("rc", so that the tree's wire
resistance is in it) at every corner. signoff runs ``benches/switches.py`` with the block's
extracted netlist, because the latches' clock inputs have no names of their own there: the
script takes each latch's two slave clock devices (the NMOS of 4 um on a clock net) and each
cell's switch gates (the PMOS switches whose source is a tail pin) from the netlist, writes
the deck, runs ngspice and prints the figures. The dummies' nets have no names either, so
their slaves are found as the pairs of switch gates on VSS that the slave's keepers join.

Until dac10 exists the deck holds stand-ins, which it names: each tail fed by as many
``unit_source`` circuits (the matrix's own, matched) as its cell's weight, their gates on an
ideal VBIAS at the bias tile's value at the corner (0.98243, 0.95413 and 1.02515 V at tt,
ss_cold and ff_hot, the bias bench's ``vbias_v``), VCAS from an ideal source at the tile's
value (0.19166, 0.18906 and 0.20411 V, ``vcas_v``), both outputs at 0.51 V and every data pin
on one source. The script runs the deck twice, once for each direction of S. In each run CLK
runs at 50 MHz with 200 ps linear edges at the pin, rising at 1 ns and falling at 2.8 ns, and D
changes at 0.1 ns while the master is open: it rises in the run where S falls and falls in the
other. Both runs start with the clock low, every master on D and every slave holding the S of
the other level of D, set by nodeset (the dummies' slaves with S high, through the pairs that
their keepers join). The ``tree`` bench runs the same script with the first run only, which
holds both clock edges, and judges clock_skew and clock_edge; ``switches`` runs both and judges
cell_skew. The planted early clock is judged on the tree bench, because signoff runs a fault's
corners one after another.

The tails were first fed by ideal current sources of each cell's current, and the operating
points of the split decks needed gmin stepping at one corner or another whatever start the
nodesets gave (design review, row 113): an ideal current source drives its node without limit
while Newton passes through states where both switches of a cell are off. With the matrix's
unit sources, which cannot pull a tail above VDDA, the six operating points (two runs at three
corners) took 37, 42 and 38 Newton iterations in the fall run and 39, 56 and 38 in the rise run
(tt, ss_cold, ff_hot), and none of the transients' own operating points stepped, in runs of the
script on the extraction of the sign-off of commit ac86c64 (the same drawing). The first form
of the deck ran one transient of 22.5 ns with both transitions a period apart, and spent two
thirds of its 1,162 time points on the flat stretches between them; breakpoints that held the
step only in the active windows made it slower, and a free step of 50 ps moved cell_skew by
5 ps and clock_edge by 14 ps.

===============  ===========================================================================
Figure           Meaning
===============  ===========================================================================
clock_skew_ps    largest less smallest clock arrival at the 72 latches, on each clock edge of
                 each run (two in tree, four in switches), the worst edge; a latch's arrival is
                 the mean of its two slave clock gates at VDDD/2
clock_edge_ps    slowest 20 to 80 % edge at any latch clock gate, rising or falling
cell_skew_ps     largest less smallest crossing of S and SB over the 67 cells and both runs,
                 each counted from the pin's clock edge at VDDD/2, so it holds the tree's
                 delay as well as the latch's
clock_delay_ps   mean arrival after the pin's rising edge
latch_*_psW      mean delay of the cells of weight W from their own latch's arrival to the
                 crossing, for S falling and S rising
===============  ===========================================================================

The arrival is taken at the slave's clock gates and not at the clock inverter's, because in
three cells the inverter's gate node of the extraction read up to 5.4 ps late while their S
and SB crossed on time.

========================  ======================  =============
Project row               Figure                  Limit
========================  ======================  =============
clock_skew                tree.clock_skew_ps      at most 10 ps
cell_skew                 switches.cell_skew_ps   at most 25 ps
clock_edge                tree.clock_edge_ps      at most 120 ps
========================  ======================  =============

The figures below come from the sign-off in ``.ci/run`` on a fresh clone of commit a40a9ce
(the split decks with the unit sources on the tails). The tree bench's clock figures equal the
switches bench's, which runs the same fall run first.

=======  ==========  ==========  ==========  ===========  ==================  ==================
Corner   clock_skew  clock_edge  cell_skew   clock_delay  latch 16 fall/rise  latch 1 fall/rise
=======  ==========  ==========  ==========  ===========  ==================  ==================
tt       7.14 ps     128.9 ps    30.49 ps    694.7 ps     241.8 / 251.4 ps    248.6 / 258.4 ps
ss_cold  6.96 ps     117.6 ps    32.01 ps    654.8 ps     225.1 / 234.3 ps    226.3 / 234.7 ps
ff_hot   7.53 ps     148.8 ps    35.86 ps    771.4 ps     271.4 / 280.7 ps    288.2 / 299.0 ps
=======  ==========  ==========  ==========  ===========  ==================  ==================

cell_skew and clock_edge miss their rows and stand in ``signoff/pending``. The crossings of
that sign-off, taken apart by a short script on its wave files (scratch, not in the
repository), each part against the median of the unary cells of rows 1 to 7 (spread: largest
less smallest of those cells, without the two column-0 cells of the last column):

========  ====  ======  =================  ==================  ==================
Corner    Run   spread  binary cells       row 0 (3 cells)     two column-0 cells
========  ====  ======  =================  ==================  ==================
tt        fall  5.8 ps  +4.4 to +6.9 ps    -9.7 to -7.9 ps     -5.9 to -4.4 ps
tt        rise  8.7 ps  +6.0 to +7.5 ps    -10.8 to -8.2 ps    +9.1 to +11.7 ps
ss_cold   fall  6.3 ps  +0.6 to +1.3 ps    -10.7 to -8.5 ps    -6.5 to -4.9 ps
ss_cold   rise  8.6 ps  -0.2 to +1.8 ps    -11.4 to -8.8 ps    +10.0 to +12.5 ps
ff_hot    fall  4.2 ps  +10.2 to +17.1 ps  -8.2 to -6.2 ps     -4.8 to -3.7 ps
ff_hot    rise  8.4 ps  +13.1 to +18.8 ps  -9.2 to -6.9 ps     +8.6 to +10.8 ps
========  ====  ======  =================  ==================  ==================

The median crossing with S rising is 9 ps later than with S falling at every corner, which the
row counts as skew: the switch_cell bench shows 3 to 6 ps of the same asymmetry in the cell
alone. Row 0, nearest the supply pins and with only three cells that switch beside five
dummies, crosses 7 to 11 ps early; its latches also see the clock 2 ps earlier. The binary
cells lag by up to 19 ps at ff_hot; the likely cause, not yet separated by a run, is that their
dummy gate loads, whose channels sit at VDDD and not at the tail, match the unary load least
there. Two cells of column 0 see the clock 4 ps late,
cross 4 to 7 ps early with S falling and 9 to 13 ps late with S rising; they were column 0's
rows 3 and 6 in this extraction but rows 2 and 4 in the extraction of the same drawing in the
sign-off of commit ac86c64 and rows 2 and 8 in that of commit 7e79d16 (and five cells in an
earlier drawing), so which cells read so changes from one extraction to the next, and its
cause was not found. Two extractions of the same layout in a row (``signoff extract``) differ
in 14 of 45,044 resistor values, in the fourth or fifth digit, and in which piece of a net each
device terminal and label lands on; over the three extractions cell_skew read 28.25 to 32.53 ps
at tt, 29.70 to 34.16 ps at ss_cold and 34.47 to 35.86 ps at ff_hot
(``codtile:miss:extraction_repeatability``).

The latch delay of the unary cells is 43.2, 37.8 and 48.0 ps longer for S rising, and 39.9,
34.8 and 45.1 ps for S falling, than the switch_cell bench's delay of the same weight in the
same sign-off (208.2, 196.6 and 232.7 ps rising, 201.9, 190.3 and 226.4 ps falling, tt, ss_cold,
ff_hot), past the 20 ps that the comparison allows (``codtile:miss:latch_delay_check``); the
single 22.5 ns transient of commit bb47033 read 23 to 32 ps. Two runs at tt, outside CI, take
the 40 ps with S falling apart:

* the switch_cell deck of that sign-off with ``switch_cell_16`` and ``switch_cell_1`` from an
  "rc" extraction (``signoff extract`` on a scratch configuration; the sign-off extracts the
  switch cells "c") read 227.3 / 221.2 ps (rise / fall) for weight 16 and 230.8 / 228.6 ps for
  weight 1, 19.1 to 26.4 ps longer than the "c" cells: the cell's own wire and gate
  resistance, about 19 ps of the gap. The same run puts the 1-unit cell 3.5 ps (rise) and
  7.4 ps (fall) behind the 16-unit cell, against 2.0 and -0.3 ps on "c"
  (``codtile:miss:switch_cell_rc``);
* the block's fall run with every data pin but T20 held low, so that only the cell of column 2,
  row 1 switches, on the extraction of the sign-off of commit ac86c64: that cell's own delay was
  235.2 ps against 242.7 ps with all 67 cells switching, and its clock edge 118.6 ps against
  125.0 ps, so the 72 latches switching together on the block's grid cost about 7.5 ps.

The remaining 14 ps (235.2 against the "rc" cell's 221.2 ps) lie in the block's wiring around
the cell and the tree's edge at that latch; they were not taken apart further.

The block's history, at tt: with one buffer a row and met2 supply trunks the edges ran from
240 ps in row 0 to 361 ps in row 8 and clock_skew read 31 ps; with met2 to met4 trunks and the
larger buffer, 197 ps at the slowest latch and 9.7 ps; with two buffers a row, met5 straps and
a 0.5 um rib, 126 ps and 14.3 ps; with the wider spine and the arrival at the slave gates,
130 ps and 8.3 ps.

Step and tolerance. The deck integrates with gear, a largest step of 20 ps and reltol 1e-3.
On the first drawing at tt, 20 ps with reltol 1e-4 read within 1.1 ps of 5 ps on every figure
(cell_skew 64.90 against 63.85 ps, clock_skew 31.17 against 31.01 ps, clock_edge 361.4 against
360.6 ps, the latch delays within 1.2 ps) with 1215 time points against 4547, and reltol 1e-3
read within 0.5 ps of 1e-4 at 20 ps (1162 points, 13 % faster). A run takes about 14 minutes of
one core alone: 24 s to load the 44,000 resistors and 38,000 capacitors, 39 s for the
operating point (about 1 s an iteration) and 750 s for about 1,250 time points.

Bias tile benches
-----------------

The ``bias`` bench runs the extracted tile alone on an ideal 20 uA reference, with one cell16
circuit (16 ``unit_source`` and ``switch_pair_16`` at 0.51 V) on its VBIAS and VCAS, and takes
an operating point with PD low and one with PD high. iq_ua is the tile's own draw from VDDA
with PD low, the cell's current taken off; the reference's 20 uA come in through IREF and are
not part of it.

The ``startup`` bench runs the extracted tile ("rc") and the extracted ``dac10_sources``
("rc") with the matrix's tails held as in the sources bench, until dac10 exists. The tile
draws VDDA through a source of its own, so that its supply current shows the aid window. An
operating point with PD low gives the final full-scale current, which the deck writes to
``final.txt``. One AC sweep gives the replica's composite gm and the gate loads, as in the
sources bench. The transient (gear, reltol 1e-4, steps of 100 ns at most) starts from that
operating point, raises PD during its first nanosecond, holds it high until 1 us, releases it
and runs to 6.5 us. It cannot start from a power-down operating point, because with every
unit off the held tails float and Newton finds no point at ss_cold. The schematic runs at
ff_hot gave 2.916 to 2.918 us for reltol 1e-6 to 1e-4 and steps of 5 and 20 ns. The 100 ns
step was taken against runs at 20 ns on the extracted cells:

=======  ==================  ==================  ==========  ===================
Corner   settle_us, 20 ns    settle_us, 100 ns   Difference  Time points, 20 /
                                                             100 ns
=======  ==================  ==================  ==========  ===================
tt       3.0540              3.0662              +0.0122 us  664 / 479
ss_cold  2.0399              2.0400              +0.0001 us  695 / 500
ff_hot   2.1934              2.1931              -0.0002 us  628 / 437
=======  ==================  ==================  ==========  ===================

The study's bound is 0.05 us on settle_us and 0.01 % on ifs_ma. ifs_ma comes from the
operating point and cannot move with the step, so the full-scale current at 6.5 us was
compared as well, and moved by 0.0003 % at most. handover_pct moved by 0.003 points,
window_us by 0.2 ns and iref_pd_max_v by 7 uV at most. Against the runs that started from
the power-down point, iref_pd_max_v rose by 0.3 mV at every corner (30.11 to 30.39 mV at
tt) and settle_us at 20 ns moved by +0.0065 us at tt and by 0.0001 us or less elsewhere.

``benches/startup.py`` reads the waveforms and prints:

=================  ===============================================================================
Figure             Meaning
=================  ===============================================================================
ifs_ma             full-scale current of the operating point with PD low
settle_us          last exit from the band of 0.1 % around ifs_ma, after the release; a run
                   whose last sample is outside the band fails
window_us          end of the aid window: the tile's supply current falls through the midpoint
                   of its aided and final values
handover_pct       largest deviation from ifs_ma within 0.5 us after the window's end
aided_offset_pct   largest deviation from ifs_ma within 0.1 us before the window's end
settle_model_us    the piecewise hand model: the slew of C (VDDA - VBIAS) at four times the
                   reference and 6.9 aided time constants C / (4 gm); then, with a
                   hand-over step over 0.1 %, the window plus C / gm times
                   ln(handover / 0.1 %); with a smaller step but an aided offset over
                   0.1 %, the window's end
settle_ratio       settle_us over settle_model_us, held to 0.7 to 1.3 by startup_check
tau_us, slew_us    the unaided time constant and the slew of the model
=================  ===============================================================================

The deck also prints iref_pd_max_v, the highest IREF voltage between 0.1 and 0.99 us, while
PD is high.

The figures below come from ``signoff run signoff/dac10.toml`` on the netlists that signoff
extracted from this release's layouts.

=======  =========  =========  =======  ==========  ========  ========  =========  =========  =====
Corner   VBIAS (V)  VCAS (mV)  Iq (uA)  Unary cell  Full      IREF in   Corner     Corner     Ratio
                                        (uA)        scale     PD (mV)   AC (kHz)   model
                                                    (mA)                           (kHz)
=======  =========  =========  =======  ==========  ========  ========  =========  =========  =====
tt       0.983      192        22.7     31.960      2.0434    30        291        296        1.017
ss_cold  0.955      189        22.9     31.938      2.0420    26        324        328        1.013
ff_hot   1.026      204        22.5     31.990      2.0453    36        252        261        1.035
=======  =========  =========  =======  ==========  ========  ========  =========  =========  =====

=======  =========  =========  =========  =========  =========  =======  =======  =======
Corner   Settle     Window     Hand-over  Aided      Model      Ratio    C (pF)   gm (uS)
         (us)       (us)       (%)        offset     (us)
                                          (%)
=======  =========  =========  =========  =========  =========  =======  =======  =======
tt       3.04       2.12       0.19       0.86       2.47       1.23     14.29    26.6
ss_cold  2.04       2.01       0.18       1.09       2.30       0.89     14.32    29.6
ff_hot   2.19       2.20       0.09       0.63       2.20       1.00     14.26    23.4
=======  =========  =========  =========  =========  =========  =======  =======  =======

While aided, the full-scale current sits 0.6 to 1.1 % over its final value, although the
aid multiplies the reference and the replica alike. The offset goes within about 0.1 us of
the window's end, faster than the unaided time constant, so it is not held on VBIAS itself;
its cause is not found yet. The hand model therefore lets the current settle no earlier than
the window's end when the aided state lies outside the band. At tt a second, slower
excursion of about 0.13 % follows the hand-over and sets the settle time of 3.04 us, over
the architecture's aim of 3 us with the aid but within the 5 us row.

C is the VBIAS line's capacitance as the corner check counts it: the extracted wiring of the
VBIAS net in ``dac10_sources`` and ``bias_tile``, ten ``mos_decap`` and 1034 unit gate loads
from the AC run, less the wiring inside one unit and one capacitor that the flat netlists
already hold. The settle-time check meets its window, but the window taken from the
waveform is about two thirds of the model, so a C wrong by a factor of 2 in the model would
still pass (``codtile:miss:startup_model_capacitance``).

Compiler
--------

==========================================  ==============================================
Command                                     Does
==========================================  ==============================================
``codtile build DESCRIPTION``               writes build/gds, build/lef and build/spice of
                                            every cell
``codtile build DESCRIPTION --cell NAME``   the same for the named cells only
``codtile budget DESCRIPTION``              prints the required and fitted sigma(Iu)/Iu,
                                            exit 1 if missed
``codtile sequence DESCRIPTION``            searches the switching sequence, writes the
                                            description's sequence file (or ``--out``),
                                            exit 1 if a profile exceeds 0.25 LSB
``codtile sequence DESCRIPTION --check F``  judges the sequence in F, writes nothing
``codtile check-rings DESCRIPTION``         holds every declared ring of
                                            build/gds/NAME_sources.gds (or ``--gds``)
                                            present, closed and around the matrix on
                                            each of its layers, exit 1 if not
``codtile check-order DESCRIPTION``         traces every tail pin of the matrix through
                                            met2, via1 and met1 to the drain pads it
                                            reaches and holds them to the sequence's
                                            slot, exit 1 if one is elsewhere
==========================================  ==============================================

A description is TOML. Paths in it are relative to the description.

================================  ==========================================================
Key                               Meaning
================================  ==========================================================
name                              array name (dac10)
bits, unary_bits                  resolution and unary MSBs
unit_current_ua                   unit current
unit.fit                          unit fit result, which gives W, L and devices
switch.unit_w_um, switch.l_um     switch width per unit of weight, and length
cascode.unit_w_um, cascode.l_um   cascode width per unit of weight, and length
latch.l_um                        length of every latch device but the PMOS keepers
latch.stack_w_um                  NMOS stack devices
latch.keeper_n_w_um               NMOS keepers
latch.keeper_p_w_um, _l_um        PMOS keepers
latch.inverter_n_w_um, _p_w_um    inverters for DB and CLKB
latch.load_unit_w_um              binary load gate width per unit short of the unary weight
latch.load_finger_w_um            widest load finger
matrix.block                      units across and down in a block, [2, 8] or [4, 4]; the
                                  one that makes the matrix nearer square
matrix.lsb_slot                   block column and row of the binary block, a centre slot
matrix.rings                      rings around the matrix: dummy_ring, nwell_ring,
                                  substrate_ring
sequence.file                     switching sequence, written by ``codtile sequence``
sequence.seed, sequence.trials    the search's seed and number of trials
feed.bus_w_um                     height of the met3 VDDA bus
feed.strap_w_um                   width of the met3 strap over each block column
switches.columns                  columns of switch cells under the matrix
switches.binary_columns           column of each binary cell, largest weight first
clock.l_um                        length of the clock buffer's devices
clock.n_w_um, clock.p_w_um        NMOS and PMOS finger widths of the clock buffer
clock.fingers                     fingers of the buffer's output stage, an even number
================================  ==========================================================

The cells are unit_source, latch_driver, switch_pair_W and switch_cell_W for every weight W
(the unary weight 2^(bits - unary_bits) and each binary weight below it), the declared rings,
NAME_sources, the bias tile and its parts, clock_buffer and NAME_switches. The unary switch
width is 16 x 0.42 = 6.72 um for dac10.

A missing, unreadable or garbled description, an unknown or missing key, 0 bits, more unary
bits than bits, a unit current of 0 or a length off the 5 nm grid stops the compiler with a
message that names the file and the key, exit status 2, and no output. So does a weight with
no legal size: a one-unit switch or cascode under the 0.42 um that the models cover, or a
binary load that would come out under one 0.42 um finger. A cascode width other than the
switch width is refused too, because the pair is drawn on one diffusion strip; the lengths
may differ. The matrix must be square in blocks of 16 units, so the binary bits must be 4
and the unary bits even. A binary block off the centre slots, a ring that is unknown or
declared twice, a block shape other than the nearer-square one, a strap that leaves less
than 0.4 um between columns and a missing or garbled sequence file are refused in the same
way, and so are a switch block wider than the matrix (``switches.columns``), a binary weight
without a column or a column with no slot left for its binary cell
(``switches.binary_columns``) and an odd number of output fingers (``clock.fingers``). Views are written to temporary names and renamed only when every cell has been built.

The layout generators live in ``src/primitives`` and the netlister in ``src/netlist.rs``. They
share nothing below the description, so a drawing error does not reappear in the schematic.
The schematics that LVS uses for the primitives are the hand-written ``cells/*.spice``, and a
cargo test holds them to the netlister's output. The schematics of the dummy ring and the
matrix are the netlister's own, written from the description and the sequence into
``build/spice``. The tiler in ``src/array`` places the units and rings as GDS references, so
``dac10_sources.gds`` holds one structure for each cell below it, with labels only at the top. A switch cell's schematic instantiates ``latch_driver`` and
its switch pair from their own files. ``src/tech.rs`` holds the GDS layers and the thick-oxide rules
that the drawing uses, each under its rule name.

Note that lef21 0.2 ends the MACRO line with a semicolon, which LEF readers refuse. The LEF
writer removes it.

Verification
------------

``signoff run signoff/dac10.toml`` is the sign-off. It runs the kit's DRC (KLayout and Magic),
LVS, extraction, the LEF check, the rebuilt check of ``views/lef`` and the benches at the three
corners. Rows not met yet, and cells, faults and checks not built yet, stand in
``signoff/pending``.

===========  ===================================  ===========================================
Bench        Cells                                Figures
===========  ===================================  ===========================================
cell16       16 x unit_source, switch_pair_16,    tail_v, unit_vsd_v, knee_v, unit_margin_v,
             bias_tile for VCAS                   cascode_vsd_v, cell_ua, output_step_pct
switch_cell  switch_cell and switch_pair of       crossing_v, static_pct, transition_ps,
             every weight, 62 x unit_source       tail_mv, delay_ps, weight_skew_ps,
                                                  transition_ratio
sources      dac10_sources, bias_tile and a       inl_max_lsb, dnl_max_lsb, inl_pass,
             cell16 circuit for the tails         dnl_pass, unit_sigma_pct,
                                                  unary_spread_pct, reference_ratio,
                                                  unary_ua, vbias_corner_khz,
                                                  vbias_corner_ratio
bias         bias_tile and one cell16 circuit     iq_ua, vbias_v, vcas_v, cell_ua, and
                                                  with PD high iq_pd_ua, vbias_pd_v,
                                                  vcas_pd_v, iref_pd_v
startup      bias_tile, dac10_sources with its    ifs_ma, settle_us, iref_pd_max_v,
             tails held as in sources             handover_pct, window_us,
                                                  settle_model_us, settle_ratio
===========  ===================================  ===========================================

cell16, switch_cell and switch_cell_hold take VCAS from the extracted bias tile, and cell16
also prints output_step_pct, the change of the cell current when its output falls from 0.51
to 0.41 V.

=================  =====================  ===================================================
Own check          Figure                 Compared with
=================  =====================  ===================================================
codtile budget     required sigma         hand values for 10 and 8 bits, and a fit just past
                                          the 10-bit budget, which must fail
unit fit           sigma at chosen size   12 mV um / sqrt(W L) times the simulated gm/I,
                                          within 20 %
switch_cell.py     transition_ps          the units' charge along the tail waveform, within
                                          0.7 to 1.4 (the transition_cross_check row)
codtile sequence   gradient INL           hand figures of a 2 x 2 grid of blocks under x and
                                          y, to 1e-12; an INL over all codes; the raster
                                          order, which must fail on y (1.28 LSB); an order
                                          that fails only y squared
codtile            ring presence and      GDS files drawn by the tests: a 5 nm gap, a dummy
check-rings        closure on every       left out or reduced to n-well, each ring missing,
                   layer                  a ring beside or over the matrix, rings touching
                                          at a corner only, a slit in met1 or li over a
                                          closed tap, a tap under the wrong implant, all of
                                          which must fail
codtile            tail to slot           GDS cases: two tails swapped, a unit on the wrong
check-order                               track, a missing or doubled label, a bar that
                                          shorts two tails, the spare on a tail, all of
                                          which must fail; a via one grid off its bar
feed_network.py    spread of the feed     a ladder solved in closed form; the strap drop
                                          against I R / 2 of a uniformly loaded strip,
                                          within 10 % on the mean of the straps; the well
                                          tie's resistance against its drawn pieces
feed_points.py     drop at four source    the feed calculation within 30 % (fails, 1.47 to
                   contacts               1.53); tests: the four units in both orders of
                                          distance, drops either side of 30 %, broken
                                          netlists and outputs
tiler tests        well ties apart        a unit whose source rail is bridged to its well
                                          tie, and dummies whose source rails run to their
                                          outlines, which must both fail
vbias.py           VBIAS corner           gm / (2 pi C) within 25 % of the AC corner
                                          (vbias_corner_check row); tests: a hand case
                                          (25 uS, 13.83 pF, 287.6 kHz), ratios either side
                                          of 0.75 and 1.25, broken and missing inputs
startup.py         settle time            the piecewise hand model within 30 %
                                          (startup_check row); tests: hand cases of each
                                          branch, a 2 % hand-over step after a 1 us window
                                          that the plain slew-and-time-constant model
                                          misses by 60 %, both orders of two excursions and
                                          of two steps, an undecided run, broken inputs
bench_cost.py      run cost, stepping     a hand case (load, operating point, transient and
                                          core-minutes of a known log and times); one gmin
                                          note, a missing or garbled load time, a missing
                                          .cmd file and a fault that ran nothing, which
                                          must fail; the longest run in both orders
op_states.py       Newton against gmin    a hand-read raw file; differences of 0.9 and
                   and tight points       1.1 mV either side of the limit; the worst node
                                          in both orders; a gmin run without stepping, a
                                          Newton run with it, a missing or garbled raw file
                                          and a deck without a control block, which must
                                          fail
=================  =====================  ===================================================

Each strap alone does not meet I R / 2 within 10 % (0.66 to 1.47), because the rows' supply
rails move current from the outer straps to the ones next to the pin. That test is kept as an
expected failure and listed in ``signoff/pending``.

===============  ============================================  ==========================
Fault            Planted by                                    Must fail
===============  ============================================  ==========================
unary_short_lvs  tests/faults/unary_short_lvs.patch: T0 drawn  lvs of dac10_sources
                 with 12 units, four left with their drains
                 on VDDA
ring_removed     tests/faults/ring_removed.patch: the n-well   codtile check-rings, which
                 ring left out of dac10_sources                must print ``nwell_ring
                                                               missing``
tail_swap        tests/faults/tail_swap.patch: the tails of    codtile check-order, which
                 T0 and T1 trade names; LVS still passes       must print ``TU0  reaches
                                                               16 units``
unary_short_dnl  the patch of unary_short_lvs                  spec:dnl_matched (4.012
                                                               LSB)
feed_strap       tests/faults/feed_strap.patch: the straps     spec:spread (0.454 to
                 and the units' via2 left out, the dummies'    0.567 %)
                 source rails joining the rows to the n-well
                 ring's met1, fed through the well tie's one
                 0.14 um met1 strap
feed_strap_mean  the patch of feed_strap                       spec:reference_check (0.945
                                                               to 0.956)
===============  ============================================  ==========================

The 20 % window of the unit-fit cross-check catches a factor of 2, but not a fitted sigma low
by sqrt(2), because the fit already sits 19 % above the model value. That test is kept as an
expected failure and listed in ``signoff/pending``.

Signoff's checks on ``dac10_sources`` alone, run one at a time on 8 cores with only
``unit_source`` and ``dummy_ring`` beside it, took 9 s for DRC, 13 s for LVS and 49 s for the
"rc" extraction; the LEF check took 2 s. ``.ci/run`` on a fresh clone of
commit b0922b6 (empty HOME, all 8 cores) took 22 min 2 s: ``make test`` 1318 s, of which the
spec check took 996 s and the faults 258 s. The release before took 29 min 38 s (spec
1279 s, faults 424 s). Pinned to two cores with the other six idle, the same clone took 57 min
42 s (``make test`` 3456 s; spec 2783 s, faults 513 s), within the 60 minutes that the
architecture allows CI on a 2-core machine; the release before took 66 min 10 s there.
With the switch block and its benches, ``.ci/run`` on a fresh clone of commit a40a9ce (empty
HOME, all 8 cores) took 53 min 0 s: ``make test`` 3147 s, of which the spec check took
1826 s. Two cores were not tried with the switch block; its 67 core-minutes alone would take
it past 60 minutes there.

Operating points
----------------

Every bench finds its operating points by plain Newton, without gmin or source stepping, at
every corner and in every mismatch sample. ``make signoff`` runs
``characterisation/bench_cost.py`` on signoff's run folders after the sign-off; it prints
the cost table below and fails when any run's log holds ngspice's note of gmin stepping,
source stepping or an operating point found by a transient. The sources and startup decks
used to skip plain Newton (``option noopiter``), which forced gmin stepping on every run.
Without it, plain Newton converges on every matched run, and did so on the sources deck at
tt at the earlier commits tried (a3b5287, 1037d14 and 35e4b13). From its 0 V start, though,
where every unit's gate is fully on, it cycled in 22 of the 120 mismatch samples of the
sources bench and still failed after 500 iterations in one of them. Both decks therefore
start VBIAS, VCAS and IREF near their bias point (``.nodeset`` at 0.98, 0.19 and 1.29 V), and
all 22 samples then converge in 34 to 58 iterations.

The switch_cell and switch_cell_hold decks start every latch where D low leaves it after a
clock edge (QM low, S high) with ``.nodeset`` lines, so the first clock edge changes
nothing; without them the one-unit cell's slave came up with S low. The probe sweeps of
cell16 and switch_cell stay slow ramps. A DC sweep converges, but the parked side of each
switch pair and the tile's parked aid rows hold every point to about 56 Newton iterations,
and the cell16 probe's 481 points took 116 s at tt against 6 s for the ramp.

``make op-states`` takes the sources deck's circuit from the last sign-off at each corner and
in one sample (tt_sample_2) and finds its operating point three ways: plain Newton as the deck
does, gmin stepping as the decks did before, and plain Newton at reltol 1e-6. It fails when the
Newton point lies more than 1 mV from the tight one at any node. The table below came from the
circuits of the sign-off in ``.ci/run`` of commit b0922b6.

===========  ==========  ==========  ==========================  ==========================
Run          Newton      gmin        Newton - gmin (mV), tile,   Newton - reltol 1e-6 (mV),
             iterations  iterations  all nodes                   all nodes
===========  ==========  ==========  ==========================  ==========================
tt           36          114         -0.024, -0.122              -0.024
ss_cold      34          107         -0.268, -0.828              +0.028
ff_hot       57          126         -2.511, -2.511              -0.011
tt_sample_2  34          132         +0.004, -0.077              +0.004
===========  ==========  ==========  ==========================  ==========================

The largest differences outside the tile are at the reference pair's parked node
(``xpair.xn``). At ff_hot the gmin-stepped point stopped with the matrix's and the tile's
VDDA nodes 2.51 mV above the 3.3 V supply, because its last Newton pass ends on the 1e-3
relative tolerance, while the Newton point lies within 11 uV of the tight one. An earlier run
of the same study at reltol 1e-6 for both ways had them agree within 0.6 uV at ff_hot. The
Newton point is therefore within 1 mV of the gmin point at tt, ss_cold and in the sample, and
at ff_hot the gmin point is the one in error.

Run cost
--------

``characterisation/bench_cost.py`` reads every run folder that signoff leaves under
``build/signoff/dac10`` and takes a run's start from its log's birth time, because signoff
writes the ``.cmd`` file before the run waits for a core. Load, operating-point and transient
figures are ngspice's own (``rusage``). A fault counts its build and every extraction and
bench run of its own sign-off, each on one core.

The table comes from the sign-off in ``.ci/run`` on a fresh clone of commit a40a9ce with all
8 cores. Times are means over a bench's runs, under the full load of the sign-off.

================  ====  ========  ======  =======  ======  =====  ===========  ======
Bench             Runs  Core-min  Wall s  Longest  Load s  Op s   Op           Tran
                                          s                       iterations   points
================  ====  ========  ======  =======  ======  =====  ===========  ======
sources           123   91.2      42.8    65.5     38.2    6.6    39           0
switches          3     44.3      886.1   928.2    37.8    69.7   39           241
switch_cell       3     25.6      511.1   530.7    4.9     0.9    57           17223
tree              3     22.8      455.0   464.4    34.5    67.1   39           241
startup           3     14.6      289.9   301.3    36.8    6.5    44           472
switch_cell_hold  3     11.1      222.0   230.0    1.5     0.0    27           89065
cell16            3     0.6       11.9    13.2     3.6     0.4    51           488
bias              3     0.2       4.7     5.8      3.6     0.3    51           0
================  ====  ========  ======  =======  ======  =====  ===========  ======

The switches and tree figures are those of the fall run, the first in the log; switches runs
the rise run as well, so its wall time holds two loads, two operating points of each run (the
``op`` that prints the iterations and the transient's own) and two transients. The transients
took 239 s a run in switches and 278 s in tree (the same run, at a different load), 501 s in
switch_cell, 209 s in startup and 220 s in the hold bench. The spec step used 210.4
core-minutes and the faults 40.2 (early_clock 19.9, its three tree runs one after another;
5.3 each for feed_strap, feed_strap_mean and unary_short_dnl; 2.1 for unary_short_lvs; 1.1
each for ring_removed and tail_swap), 250.6 in all, and ``make test`` took 3147 s of the
3180 s of ``.ci/run``. The longest run was switches at ss_cold, 928 s. The switch block adds
67.1 core-minutes to the spec step and 19.9 to the faults step.

In the sign-off of commit b0922b6, before the switch block, the spec step used 100.2
core-minutes and the faults 15.1.

The sign-off run of commit 5420822 on 8 cores, measured from the ``.cmd`` files, used 128.4
core-minutes in the spec step (sources 87.1, switch_cell 19.2, startup 15.1, hold 6.6, cell16
and bias 0.5) and 29.5 in the faults step, 157.9 in all. Measured the same way, this release
uses 97.8 and 18.8, 116.7 in all, which is 74 % of the earlier figure and not the 60 % that
was aimed at (``codtile:miss:cost_target``). Each sources run spends about 26 s loading the
extracted matrix under load. Most of that is the expansion of its 2376 thick-oxide devices,
each an instance of the kit's subcircuit with 22 model bins, and the rest reads its 66,000
resistors and capacitors. The bias tile's "rc" netlist takes about three quarters of each switch_cell
time step, at the 5 ps step that the study keeps.

These row figures moved against the sign-off of commit 5420822:

==========================  ========  ==================  ==================  =====================
Row                         Corner    Before              After               Cause
==========================  ========  ==================  ==================  =====================
startup (settle_us)         tt        3.0475 us           3.0662 us           100 ns step, start
startup (settle_us)         ff_hot    2.1934 us           2.1931 us           100 ns step
startup_check               tt        1.2385              1.2508              100 ns step, start
startup_check               ss_cold   0.8960              0.8959              100 ns step
pd_iref                     tt        30.11 mV            30.39 mV            start
pd_iref                     ss_cold   26.49 mV            26.80 mV            start
pd_iref                     ff_hot    36.28 mV            36.60 mV            start
transition_charge           ss_cold   3.746 ps            3.317 ps            latch state
transition_charge           ff_hot    3.300 ps            3.306 ps            latch state
transition_cross_check      tt        1.0246              1.0316              latch state
transition_cross_check      ss_cold   0.9759              0.9896              latch state
transition_cross_check      ff_hot    0.9978              1.0072              latch state
transition_odd_check        ss_cold   -0.063 ps           -0.050 ps           latch state
transition_odd_check        ff_hot    0.130 ps            0.138 ps            latch state
weight_skew                 ss_cold   12.50 ps            12.59 ps            latch state
held_transition_charge      ss_cold   -10.63 ps           -10.73 ps           latch state
crossing                    ss_cold   0.12749 V           0.12747 V           latch state
==========================  ========  ==================  ==================  =====================

In the old runs the one-unit cell's latch came up the other way and flipped at the first
clock edge, so its measured edges had another history; the new figures are the bench's
intended ones. knee_margin moved by 9 uV at most, because the unit's Vsd now passes through
a string of six digits; vbias_corner_check by 0.00002 (gm from the AC response); the sources
figures by 1e-7 relative or less (Newton against gmin stepping); ss_cold's settle_us by
0.00001 us.

Rules for parts not built yet
-----------------------------

The second review of the architecture gave two rules that the next parts must follow.

The dynamic bench must compute SFDR from the continuous differential output over the 128
periods, resampled densely and uniformly with anti-aliasing, with bins up to 25 MHz. One
sample a period, taken after settling, carries no trace of when a step arrived, so a late
group of latches (0.2 ns on T32 to T62 gives about 57 dBc) or a poor S/SB crossing would not
show. The spectrum script is tested with a late group of cells.

The spread of the unary currents must include every piece of metal that carries a
differential VDDA drop. ``dac10_sources`` therefore has a single VDDA label, the sources bench
applies VDDA there on the "rc" netlist, and dac10 must join its VDDA to that pin only. With one
label for each point where dac10 feeds it, the bench would drive them all from
one ideal supply, and a 300 um by 5 um top strap (2.8 ohm, 2.9 mV at the far end with 2.05 mA
drawn along it) would give about 0.4 % spread in dac10 while the bench still reads the design
figure.
