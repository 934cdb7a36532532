codtile reference manual
========================

codtile compiles the current-source array of a segmented current-steering DAC and its bias
distribution for sky130A. Every transistor is a thick-oxide device
(``sky130_fd_pr__pfet_g5v0d10v5`` or ``sky130_fd_pr__nfet_g5v0d10v5``) at a 3.3 V supply,
drawn inside the ``hvi`` marker. The first product is the 10-bit array (6 unary MSBs in 63
cells of 16 units, 4 binary LSBs, 2 uA unit) with its bias tile. This release contains the
compiler, the matching budget, the unit fit and the first two cells of the current cell,
``unit_source`` and ``switch_pair``. Each is clean in the kit's KLayout DRC deck, in Magic's
full rules and in LVS with device sizes, and is extracted for the benches.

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
The n-well is tied to VDDA by an n-tap strip inside the cell.

======  =========================================
Port    Use
======  =========================================
VDDA    supply, source of the upper device, n-well
VBIAS   common gate
D       drain of the lower device
======  =========================================

==========================  ======================
Device                      W / L (um)
==========================  ======================
XM1 (VDDA side), XM2 (D)    0.42 / 3.05 each
==========================  ======================

The layout is one diffusion strip: source contact, gate, an uncontacted joint of 0.30 um,
gate, drain contact. Both gates are contacted above the strip and joined on li under a met1
VBIAS rail. A contacted n-tap strip runs below the diffusion under a met1 VDDA rail, and D is
a met1 pad over the drain contact. The cell is 7.64 um by 2.13 um (16.3 um2).

The cell is the tile that the source matrix will repeat. The n-well, the ``hvi`` marker and
both rails run to the outline, so that abutted neighbours merge them, and every other shape
keeps at least half its spacing rule from the outline. A 2 x 2 array by abutment, with a
row mirrored about x above it, was clean in the KLayout deck and in Magic's full rules in a
one-off run for this release. CI does not run that array; the source matrix will.

switch_pair
~~~~~~~~~~~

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

==============================  ===========
Device                          W / L (um)
==============================  ===========
XM1, XM2 (switches)             6 / 0.5
XM3, XM4 (cascodes)             6 / 0.5
==============================  ===========

The four devices stand on one diffusion strip in the order OUTP contact, cascode, joint,
switch, TAIL contact, switch, joint, cascode, OUTN contact. The inner nodes XP and XN are the
uncontacted joints. Switches and cascodes share the strip, so they share one width. The
cascode gates are contacted below the strip and joined by the met1 VCAS rail, the switch gates
above it, and the n-tap strip with the met1 TAIL rail runs along the top. The cell is 4.13 um
by 8.21 um (33.9 um2). These sizes serve the 16-unit cell; the binary cells will scale them.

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
``switch_pair`` with S at 0 V and SB at VDDA, and both outputs held at 0.51 V, the full-scale
voltage on 250 ohm. VBIAS comes from one diode-connected ``unit_source`` fed by an ideal
2 uA sink, and VCAS is a fixed 0.2 V until the bias tile sets it. The knee is the Vsd at which
a separate probe unit falls 1 % below the line through its currents at 2.0 V and 2.2 V.

The figures below come from ``signoff sim signoff/dac10.toml cell16`` on the netlists that
signoff extracted from this release's layouts (parasitics "c").

=========  ========  ============  ========  ==========  ===============  =============
Corner     Tail (V)  Unit Vsd (V)  Knee (V)  Margin (V)  Cascode Vsd (V)  Cell (uA)
=========  ========  ============  ========  ==========  ===============  =============
tt         1.581     1.719         1.140     0.579       0.962            31.76
ss_cold    1.700     1.601         1.039     0.562       1.096            31.70
ff_hot     1.427     1.873         1.299     0.574       0.791            31.82
=========  ========  ============  ========  ==========  ===============  =============

The margin over the knee is at least 0.56 V at every corner, and the project's row
``knee_margin`` holds it at 0.3 V or more. The highest knee is at ff_hot, not ss_cold. The
cell carries 0.6 to 0.9 % less than 16 x 2 uA because the replica runs at Vsd = Vsg (2.2 to
2.3 V) while the cell's units sit at 1.6 to 1.9 V. The bias tile's replica must account for
this, or the full-scale row loses that much of its 3 % window.

Compiler
--------

================================  ===================================================
Command                           Does
================================  ===================================================
``codtile build DESCRIPTION``     writes build/gds, build/lef and build/spice of every cell
``codtile budget DESCRIPTION``    prints the required and fitted sigma(Iu)/Iu, exit 1 if missed
================================  ===================================================

A description is TOML. Paths in it are relative to the description.

==========================  ==============================================
Key                         Meaning
==========================  ==============================================
name                        array name (dac10)
bits, unary_bits            resolution and unary MSBs
unit_current_ua             unit current
unit.fit                    unit fit result, which gives W, L and devices
switch.w_um                 width of the switches and cascodes
switch.switch_l_um          switch length
switch.cascode_l_um         cascode length
==========================  ==============================================

A missing, unreadable or garbled description, an unknown key, 0 bits, more unary bits than
bits, a unit current of 0 or a length off the 5 nm grid stops the compiler with a message that
names the file and the key, exit status 2, and no output. Views are written to temporary
names and renamed only when every cell has been built.

The layout generators live in ``src/primitives`` and the netlister in ``src/netlist.rs``. They
share nothing below the description, so a drawing error does not reappear in the schematic.
The schematics that LVS uses are the hand-written ``cells/*.spice``, and a cargo test holds
them to the netlister's output. ``src/tech.rs`` holds the GDS layers and the thick-oxide rules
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
cell16       16 x unit_source, switch_pair        tail_v, unit_vsd_v, knee_v, unit_margin_v,
                                                  cascode_vsd_v, cell_ua
===========  ===================================  ===========================================

=================  =====================  ===================================================
Own check          Figure                 Compared with
=================  =====================  ===================================================
codtile budget     required sigma         hand values for 10 and 8 bits, and a fit just past
                                          the 10-bit budget, which must fail
unit fit           sigma at chosen size   12 mV um / sqrt(W L) times the simulated gm/I,
                                          within 20 %
=================  =====================  ===================================================

The 20 % window of the unit-fit cross-check catches a factor of 2, but not a fitted sigma low
by sqrt(2), because the fit already sits 19 % above the model value. That test is kept as an
expected failure and listed in ``signoff/pending``.

Rules for parts not built yet
-----------------------------

The second review of the architecture gave two rules that the next parts must follow.

The dynamic bench must compute SFDR from the continuous differential output over the 128
periods, resampled densely and uniformly with anti-aliasing, with bins up to 25 MHz. One
sample a period, taken after settling, carries no trace of when a step arrived, so a late
group of latches (0.2 ns on T32 to T62 gives about 57 dBc) or a poor S/SB crossing would not
show. The spectrum script is tested with a late group of cells.

The spread of the unary currents must include every piece of metal that carries a
differential VDDA drop. Either the sources bench measures spread from the dac10 VDDA pin with
dac10's extracted supply network, or ``dac10_sources`` has a single VDDA label, so that the
whole feed is inside the simulated cell. With one label for each point where dac10 feeds it,
the bench would drive them all from one ideal supply, and a 300 um by 5 um top strap
(2.8 ohm, 2.9 mV at the far end with 2.05 mA drawn along it) would give about 0.4 % spread in
dac10 while the bench still reads the design figure.
