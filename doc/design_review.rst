Design review
=============

*Design review of the architecture* records the first review of *codtile architecture*, made
before design work by reviewers who had no part in it. A second review of the same document
gave two more cases, and a third review, of steps 2 to 4, gave five, of which the switch
cells answer two and the source matrix one. The work on the first cells found three more
cases and the work on the switch cells seven. The switch cells, which change the
architecture's latch, load, bench and integration settings, were then given to one reviewer
who had no part in them, with the requirements and the architecture, and nine more cases
came back. The work on the source matrix found four more cases and its independent review
seven; the sources bench found two and its independent review four, the bias tile
found seven and its independent review twelve, the repair of the well tie found seven
and its independent review six, the measurement of the benches' cost found five and its independent review seven, and the switch block found eleven and its independent review thirteen. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Where that test is not built yet, the row names the part that will carry it.

First review of the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 30 pF on VBIAS the ten-unit diode (1/gm of 30 to 39 kohm) gives a time constant
       of 0.9 to 1.4 us, and release from power-down settles to 0.1 % in 11.8 to 14.2 us. A
       precharge only shortens the slew, and VBIAS moves 90 mV across corners.
     - high
     - 4 pF of decap, about 11 pF in all, which settles in 3.3 to 3.9 us, and a start-up aid
       that scales the reference and the replica together.
     - startup bench on the extracted bias_tile and dac10_sources: the startup row (2.04 to
       3.04 us) and the startup_check row (settle time over the piecewise hand model, 0.7 to
       1.3); 4.96 pF of decap on VBIAS, about 14.3 pF in all with the wiring and gates
   * - 2
     - VCAS pulled to VDDA in power-down must swing about 3 V after release, and no cell
       conducts until it is within 0.1 V of its final value.
     - high
     - Power-down pulls VCAS to VSS. VBIAS at VDDA already turns every source off.
     - startup row on the startup bench, which releases PD with VCAS at VSS; the bias bench's
       pd_vcas row holds VCAS at 50 mV or less in power-down (0.3 mV)
   * - 3
     - In power-down the ideal 20 uA reference drives an off NMOS, and the operating point
       puts IREF at 638 V. The charge kicks VBIAS at release.
     - high
     - Power-down diverts IREF to VSS through an NMOS switch and pulls the diode gate to VSS.
       The pd_iref row holds IREF at 3.6 V or less.
     - pd_iref row on the startup bench (26 to 36 mV at the three corners); XPI is a
       2 / 0.5 um NMOS and the diode's gate is its drain
   * - 4
     - The feed_strap fault could not fail spread: its strap sat in an ideally fed,
       "c"-extracted cell, where its drop is common to every cell, and a point feed into a
       strong mesh gave only 0.03 to 0.12 % spread.
     - high
     - The feed lies inside dac10_sources, extracted with "rc", as a comb fed along the whole
       edge. A resistor-network calculation before layout must show the clean figure under
       0.05 % and the fault copy over 0.2 %.
     - The network calculation of the drawn feed (characterisation/feed_network.py, run by
       ``make test``): 0.0146 % as drawn and 1.09 % for the feed_strap copy. The sources bench
       applies VDDA at the one pin of the "rc" netlist. Since the well ties were taken off the
       source rails (row 68) the feed_strap copy fails spread, which catches it, and
       reference_check catches it too (the feed_strap_mean fault)
   * - 5
     - With the switch and cascode wells on VDDA, body effect lifts the cascode source to
       1.55 to 1.68 V, leaves the unit 1.49 V of Vsd at ss_cold against a knee near 1.2 V,
       and nearly turns off a switch with its gate at 0 V.
     - high
     - One n-well per switch pair, tied to TAIL.
     - switch_pair layout (one n-well, tapped to TAIL; LVS holds the body of all four devices
       on TAIL) and the cell16 bench with the knee_margin row: 0.56 V of margin at ss_cold on
       the extracted cells
   * - 6
     - A crossing rule of "below VDDD/2" accepts 1.5 V, where both switches are nearly off at
       ss_cold, the tail rises to 2.85 V and the cell loses 28 % of its current.
     - high
     - S and SB cross at or below 0.3 V at every corner.
     - switch_cell bench: the crossing row (at most 0.3 V; 0.08 to 0.19 V measured) and the
       static_current row (at least 95 % with both gates at the crossing; 100.16 % or more
       measured), every weight and corner on the extracted cells; the sfdr row is not built
   * - 7
     - The ring_removed fault planted a gap, and a check that traces only the rings it finds
       passes when a ring is absent.
     - medium
     - The fault removes the n-well ring. check-rings requires every declared ring to be
       present, closed and enclosing; a gap stays as a second test case.
     - ring_removed fault (the n-well ring left out of dac10_sources; caught by codtile
       check-rings in signoff's faults check) and the check-rings tests, among them a 5 nm gap
       in a ring, a missing ring and a ring beside the matrix
   * - 8
     - The linearity cross-check compared carry DNLs of a few hundredths of an LSB, so a
       doubled, negated or zero result passed. The settle-time check at 50 % passed half the
       value.
     - medium
     - linearity.py is held to the hand calculation of a set with one unary cell at 12 units
       (DNL at code 16 is -4.012 LSB), and the settle-time check to 30 %.
     - tests/test_linearity.py (-4.012 LSB at code 16, to 1e-12 against the closed form;
       cases just either side of 1 LSB), the unary_short_dnl fault on the dnl_matched row,
       and the startup cross-check (not built)
   * - 9
     - The VBIAS corner recomputed from extracted wiring alone (about 1 pF) differs from the
       AC figure by a factor of about 35, because the decap and the unit gates are devices.
     - medium
     - C is the extracted wiring plus the device capacitance from the operating point.
     - vbias_corner_check row (0.75 to 1.25) on the sources bench, with C from the extracted
       wiring, ten mos_decap and 1034 one-unit gate loads from an AC run (see 3.5)
   * - 10
     - The architecture's own CI table summed to 139 core-minutes, over 60 minutes on two cores.
     - high
     - bypass=1 in transients, a short carry bench, faults on the cheapest row, and the
       measured cost of each issue recorded. It stays a tracked risk at about 100
       core-minutes.
     - CI time of each issue; this issue's .ci/run took 44 s on a fresh clone on 8 cores
       (2 cores not measured)

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The dynamic bench takes one sample a period after settling, so a late group of latches
       leaves no trace. With T32 to T62 switching 0.2 ns late, the second harmonic of the
       7/128 tone is about 0.344 x 0.01 x 0.424 = 0.00146 of the tone (about 57 dBc), while
       the bench still reads near 70 dBc. A poor S/SB crossing and glitches hide the same way.
     - high
     - SFDR from the continuous differential output over the 128 periods, resampled densely
       with anti-aliasing, bins up to 25 MHz, with the 60 dBc limit kept. The case holds by
       construction and was not simulated, because the dynamic bench does not exist yet.
     - spectrum script test with a late group of cells, carried by the dynamic bench (not
       built); listed in signoff/pending
   * - 12
     - The sources bench drives every VDDA feed label of dac10_sources from one ideal supply.
       In dac10 a 300 um by 5 um top strap at 0.047 ohm/sq (2.8 ohm) fed from one end drops
       2.9 mV across 2.05 mA drawn along it, which at gm/I of 1.48 /V gives about 0.4 %
       spread against the 0.2 % limit. No other row fails.
     - high
     - Spread is measured from the dac10 VDDA pin with dac10's extracted supply network, or
       dac10_sources carries a single VDDA label, so that all metal with a differential drop
       is inside the simulated cell.
     - dac10_sources carries exactly one VDDA pin, at the middle of its bus, and the tiler's
       test holds it there. The sources bench applies VDDA there: spread 0.0048 to 0.0068 %
       matched. The figure is optimistic because of row 36, which signoff/pending lists

Third review of the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - A row on the largest fall of the output current during a transition (at most 5 %)
       cannot be met and cannot tell crossings apart: the falling gate pulls TAIL down by
       about 0.47 V through the switch, and the output sum goes negative for about 150 ps,
       114 % down for a 0.3 V crossing and 112 to 114 % at VDDD/2.
     - high
     - Crossing voltage kept, and two rows added: the current kept with both gates held at the
       crossing voltage (static_pct, at least 95 %) and the net charge of a transition
       (transition_ps, at most 5 ps in magnitude).
     - switch_cell bench rows crossing, static_current and transition_charge on the extracted
       cells at tt, ss_cold and ff_hot; transition charge -0.7 to 3.6 ps
   * - 3.2
     - Binary pairs scaled in width sit 41 to 132 mV below the unary tail because the kit bins
       its models by width, which a 10 mV row would fail while the carry rows cannot see it.
       The latch loads differ 16 to 1, which gives 16 to 31 ps of skew.
     - medium
     - Width scaling kept, tail offset printed as tail_mv without a limit, and a dummy gate
       load on each latch output of the binary cells, held by weight_skew_ps at most 20 ps.
     - switch_cell bench: tail_mv printed (+4.9 to -132 mV over the corners) and the
       weight_skew row (6.8 to 14.7 ps over both edges)
   * - 3.3
     - With blocks of 4 x 4 units the matrix is about 244 um by 68 um, so a bowl of 1 % from
       the centre to a corner in um weighs y squared 14 times less than x squared. A search
       that holds the draft's five profiles at 0.10 LSB leaves y squared at 0.18 to 0.46 LSB.
     - medium
     - Positions normalised to the matrix's half-width and half-height, and seven profiles
       (x, y, both diagonals, x squared, y squared, bowl).
     - codtile sequence: the committed order reads 0.060 to 0.087 LSB on all seven; the test
       case tests/cases/sequence/y_squared.sequence holds the other six under 0.2 LSB and must
       fail on y squared (0.547 LSB); the raster order must fail on y (1.280 LSB)
   * - 3.4
     - The settle-time cross-check (slew plus 6.9 time constants, 30 %) rejects a design with
       a 1 us aid that settles in 2.14 us and passes a 2 us aid that settles in 3.10 us,
       because the hand-over step decides the settle time and is not in its model.
     - medium
     - A piecewise hand model: the aided slew and time constant up to the end of the window,
       then the unaided time constant times ln(handover / 0.1 %). The startup bench prints
       handover_pct and the window from the tile's own supply current.
     - benches/startup.py and tests/test_startup.py: a waveform with a 1 us window and a 2 %
       step, where the piecewise model lands within 30 % and the plain model is 60 % off;
       ratios just either side of 0.7 and 1.3; the startup_check row (0.89 to 1.23)
   * - 3.5
     - The VBIAS corner recomputed from operating-point gm and cgg reads 776 kHz against
       405 kHz from AC, because the device gm of a stacked unit sums to about twice the
       composite gm and cgg overstates the gate by 12 %. A cell-current cross-check against
       cell16 disagrees by 0.6 to 1.3 % with a correct bias tile.
     - medium
     - gm from two operating points at IREF +-1 %, C from extracted wiring, decaps and 1034
       one-unit AC gate loads. The cell-current check compares cells on one VBIAS.
     - benches/vbias.py and tests/test_vbias.py (a hand case, ratios either side of 0.75 and
       1.25); the vbias_corner_check row (1.013 to 1.035); reference_check on one VBIAS

Found while building the first cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The architecture quotes 4.17 % as the 8-bit budget, but sqrt(2^(N-2) - 1) gives
       1 / (3 sqrt(63)) = 4.200 %. 4.17 % drops the -1 under the root.
     - low
     - The code uses the formula. The 10-bit value, 2.087 %, agrees.
     - budget tests with both hand values and a fit just past the 10-bit budget
   * - 14
     - lef21 0.2 ends the MACRO line with a semicolon, and LEF readers, lef21's own among
       them, refuse the file.
     - medium
     - The LEF writer drops the semicolon.
     - LEF round-trip test and signoff's lef check
   * - 15
     - The unit-fit cross-check against 12 mV um / sqrt(W L) times gm/I allows 20 %, and the
       fit sits 19 % above the model value, so a fitted sigma low by sqrt(2) would still
       pass.
     - low
     - None yet. The 20 % window is the required tolerance of the cross-check, and the 19 % is a
       property of the stack, whose saturated lower device sets most of the current.
     - expected-failure test in tests/test_unit_fit.py, listed in signoff/pending

Found while building the switch cells
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The architecture sets bypass=1 in transient decks. In the switch_cell deck on schematics
       at tt, bypass=1 put the unary cell's net charge at 17.2 ps and without it at 2.3 ps, so
       a solver option would decide the transition_charge row.
     - high
     - The switch_cell deck leaves bypass off and sets reltol to 1e-4. Its 5 ps time step reads
       within 0.13 ps of a 1 ps one. Later transient benches must check bypass the same way
       before counting on its speed.
     - switch_cell deck; the step comparison was a one-off run at tt on the extracted cells
   * - 17
     - An instance multiplier (m=16) on an extracted ``unit_source`` reached none of its
       devices, so the unary held pair carried 2.0 uA and the binary cells read 43 to 298 ps
       of net charge.
     - high
     - The benches instantiate each unit once.
     - switch_cell bench; settled_ua figures of 31.8, 15.9, 7.9, 4.0 and 2.0 uA at tt
   * - 18
     - With PMOS keepers 1 um long the extracted latch crossed at about 0.05 V, where both gate
       waveforms are nearly flat. The crossing time then followed the tail's kick into S, and
       the unary cell crossed 50 ps after the one-unit cell at tt.
     - medium
     - PMOS keepers 0.5 um long; crossings 0.08 to 0.19 V.
     - switch_cell bench, weight_skew row
   * - 19
     - S and SB coupled to TAIL and the outputs unequally where the SB route crossed the TAIL
       rail and where the loads stood on one side. The difference changes sign with the
       edge, and the one-unit cell read +7.5 and -4.8 ps on its two edges at tt.
     - high
     - Everything that S and SB reach near the pair is mirror-symmetric about the pair's
       middle, walls of li, met1 and met2 on VDDD stand either side of the pair, and the
       VCAS rail runs under the output straps. S and SB now differ by at most 1.2 aF to
       TAIL.
     - transition_charge row; 3.6 ps worst, in the one-unit cell at ss_cold
   * - 20
     - A load of 0.42 um per missing unit, with wiring out to it that only the binary cells
       had, made the binary cells 13 to 31 ps slower than the unary one.
     - medium
     - Every weight has the same S and SB wiring, the unary cell without loads, and the load
       is 0.55 um per missing unit.
     - weight_skew row
   * - 21
     - With the one-unit replica alone on VBIAS, each edge kicked VBIAS through the units'
       gate-drain capacitance and it drifted 0.14 mV in 130 ns, so the net charge of
       successive edges fell from 3.9 to 2.6 ps. The settled current of the cell's own first
       operating point depended on where its latches came to rest.
     - medium
     - A 1 nF capacitor stands in for the array's decoupled VBIAS line, and the settled current
       comes from held switch pairs in an operating point before the transient.
     - switch_cell deck; equal charges on the edges at 45 and 65 ns
   * - 22
     - The cross-check of transition_ps against the units' charge along the tail waveform
       compared the worse edge, which also holds the coupling part of opposite sign on the
       two edges, and read 1.5 at tt while the layout was asymmetric.
     - low
     - The check compares the mean of the two edges with the mean of the hand estimates.
     - transition_cross_check row (0.7 to 1.4; 1.00 to 1.04 measured) and
       tests/test_switch_cell.py, where a doubled charge reads 2 and a negated one -1

Review of the switch cells
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A side that stays off lets its cascode source sink from 1.45 V to about 0.95 V
       (VCAS plus a threshold) within a few hundred ns, and the next turn-on takes that
       charge back from the tail. After 400 ns off the net charge is -6.7 to -18.4 ps,
       against +1.5 to +3.5 ps when every period toggles, and cells in the array stay off
       for many periods.
     - high
     - None yet. A keep-alive current through the off side or a clamp on the cascode source
       would change the switch pair and is left to the switch row. The row is measured and
       listed as unmet.
     - switch_cell_hold bench, held_transition_charge row, listed in signoff/pending
   * - 24
     - weight_skew holds only with the bench's 200 ps CLK edges: at ff_hot it read 25.5 ps
       with 400 ps edges, 27.2 ps with 600 ps and 37.9 ps with 1 ns, and the crossing rose
       to 0.27 V with 600 ps edges. The binary loads, PMOS capacitors on VDDD, follow the
       switch gate's capacitance only roughly. The 67 latches load CLK with about 1.1 pF.
     - high
     - None in the cells. A dummy switch on TAIL would track the gate better but would kick
       the small binary tails as hard as the unary one (reasoned, not simulated). The switch
       row's clock comb must deliver 200 ps edges at every latch.
     - listed in signoff/pending as codtile:miss:clock_edge_rate; the review's runs
   * - 25
     - At VDDD of 3.0 V and ss_cold weight_skew read 20.7 ps. At 3.6 V and ff_hot with 600 ps
       edges the crossing read 0.291 V.
     - medium
     - None. The specification's corners are at 3.3 V, and the architecture measures supply
       range at reviews, outside CI.
     - the review's runs
   * - 26
     - weight_skew was taken edge by edge, but at a major carry the unary cells and the
       binary ones switch on opposite edges. Across both edges the spread was 6.8, 13.2 and
       14.7 ps against 2.5, 9.9 and 9.9 ps reported.
     - medium
     - weight_skew spans every delay of both edges.
     - weight_skew row (6.8 to 14.7 ps) and the skew tests of tests/test_switch_cell.py
   * - 27
     - Latch mismatch is in no row. With the kit's mismatch models on a row of 67 extracted
       latches the delay spread was 19.1 ps at ss_cold and 20.3 ps at ff_hot across both
       edges, on top of what the clock comb adds.
     - medium
     - None yet. The switch row's skew budget must carry it.
     - the review's runs
   * - 28
     - The cross-check compared the unary cell's mean charge, so it could not see the part
       that changes sign between the edges, which is most of the one-unit cell's worst
       figure.
     - low
     - A second check holds the one-unit cell's half difference between its edges to 3.3 V
       times the difference of S's and SB's coupling to the pair's nets in the extracted
       netlist, over the cell current.
     - transition_odd_check row (within 1 ps; -0.03 to -0.16 ps measured) and
       tests/test_switch_cell.py
   * - 29
     - The layout was described as symmetric, but S and SB of the one-unit cell differ by
       1.25 aF to the pair's nets, and on the latch side S couples 310 aF to CLKB against
       1.8 aF for SB.
     - low
     - The manual gives the residual difference and what it costs. The latch-side difference
       stays, because it does not reach the pair's nets directly.
     - transition_odd_check row
   * - 30
     - The architecture plans bypass=1 and an 11 us device-point cost for every transient.
       Without bypass the dynamic and carry benches will cost about 20/11 as much, and the
       switch cell bench was not in the CI budget. The runs used the default sparse solver,
       not KLU.
     - medium
     - The configuration now runs every simulation with KLU, which halved the switch_cell
       transient. The cost of these benches is recorded with the CI time of this step.
     - the CI time of this step
   * - 31
     - The pending list, the manual and this table still described the first cells.
     - low
     - Updated with the switch cells.
     - this document and the manual


Found while building the source matrix
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The n-well ring and the substrate ring hold no device, and signoff's LVS refuses a
       schematic without one, so neither can be a signoff cell of its own.
     - low
     - Both are drawn, and DRC, LVS and extraction pass on them inside dac10_sources.
       codtile check-rings holds them present, closed and around the matrix. Each keeps a
       ``tool:`` row in signoff/pending.
     - dac10_sources in signoff; check-rings in ``make test``
   * - 33
     - Positions normalised to the extent of the gate centres, which lies one unit pitch
       inside the matrix's outline, read every profile up to 14 % higher than the
       architecture's raster figures.
     - low
     - Positions are normalised to the matrix's half-width and half-height, its outline. The
       raster order then reads the architecture's figures to within 0.01 LSB.
     - tests/sequence.rs, raster_order_fails_on_y
   * - 34
     - Each strap's drop in the feed network misses I R / 2 of a uniformly loaded strip by up
       to 47 %, because the rows' supply rails move current from the outer straps to the ones
       next to the pin (about 410 uA against 160 to 190 uA).
     - low
     - The cross-check compares the mean over the straps (within 0.4 %), which also rejects a
       doubled metal3 sheet. The per-strap test stays as an expected failure.
     - tests/test_feed_network.py; listed in signoff/pending
   * - 35
     - The "rc" extraction of dac10_sources held about 200,000 resistors, 188,000 of them on
       VDDA, nearly all at the cuts of the units' tap strips, gate contacts and via stacks.
       One operating point of a draft sources deck took about 39 s, against the
       architecture's 8 s.
     - medium
     - One licon a gate, three on the tap strip, one via1 and one via2 a unit, and the rings'
       cuts at 2 um: 85,000 resistors and 22 s a run. The extraction fell from 155 s to
       50 s.
     - the sources bench's cost in the manual; the CI time

Review of the source matrix
---------------------------

The source matrix, the sequence search and its check, check-rings, the feed calculation and
the two faults were given to one reviewer who had no part in them, with the requirements and
the architecture. The reviewer's operating points on the extracted netlist are the review's
own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Magic's "rc" extraction joins every n-tap to one n-well node through the tap contact's
       185 ohm: 7,288 VDDA resistors span more than 100 um, 0.023 ohm in parallel. One
       operating point on the extracted netlist reads 0.0041 % of spread, and a drawn
       feed_strap copy 0.0120 %, where the calculation gives 1.05 %. With those resistors
       removed the runs read 0.0073 % and 1.21 %.
     - high
     - The n-taps now sit on a well-tie rail of their own, VWELL, which joins VDDA only under
       the pin (row 68), so the extraction's one n-well node carries no feed current.
     - the feed_strap fault on spec:spread; spread_check (row 71)
   * - 37
     - The feed_strap copy as first modelled, a met1 strap from the bus down to the top row's
       rail, would cross the substrate ring's VSS met1 and cannot be drawn.
     - medium
     - The calculation models the copy that can be drawn, onto the n-well ring's top side
       through a met2 hop over the substrate ring: 1.05 %.
     - characterisation/feed_network.txt
   * - 38
     - Swapping the names TU0 and TU1 in the tiler passes LVS, because the 63 unary cells are
       alike in the schematic, and no check ties a tail to its slot.
     - medium
     - codtile check-order traces every tail through the drawn met1, via1 and met2 to the
       units it reaches and holds them to the sequence's slot.
     - check-order in ``make test`` and the tail_swap fault
   * - 39
     - VBIAS is not shielded from the tails: the drain bar of every row runs 0.29 um from the
       VBIAS rail, 11.9 to 13.3 fF a unary tail (783 fF in all), about four times the devices'
       own coupling. A 0.47 V tail dip puts about 5.6 fC into VBIAS.
     - medium
     - None yet: no shield fits, and moving the bars off met1 reworks the routing. Recorded
       in the manual; the dynamic bench on the extracted dac10 will measure the cost.
     - listed in signoff/pending
   * - 40
     - check-rings passed an n-well ring whose met1 and li were slit while its tap stayed
       closed, which signoff's DRC and LVS pass too; it also passed rings with the wrong
       implant or no n-well.
     - medium
     - check-rings judges every layer of each ring (tap, li, met1 and the n-well of the
       n-well ring), the implant over each tap, and the diffusion and poly of every dummy.
     - tests/rings.rs
   * - 41
     - A unit that favours blocks of 4 x 4 makes the tiler short the binary tails on met1, and
       a short unit made it panic on a track index.
     - low
     - The tiler refuses blocks of 4 x 4 (not drawn yet) and a unit with too few tracks, with
       the key named.
     - tiler tests; listed in signoff/pending
   * - 42
     - A stray copy of the search lay in src/checks, never compiled.
     - low
     - Removed.
     - none needed

Found while building the sources bench
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The matrix cells read 0.42 to 0.47 % under a cell16 cell on the same VBIAS. The
       matrix is extracted with "rc" and the reference with "c". The review of the bench put
       the units' sources 2.4 mV under the pin at tt: about 1 mV of the feed's common drop,
       and 1.4 mV of each unit's source contact (one licon of 585 ohm) and li.
     - low
     - None needed for the matching rows, which compare cells of one netlist. The bias tile
       must aim its replica at the "rc" figure of the matrix, not at cell16.
     - reference_check row (0.99 to 1.01; 0.9953 to 0.9963 measured)
   * - 44
     - The sources deck wrote its 67 currents with wrdata against the operating point's
       scale, which has one point, so the file held one line, and the post script refused it.
     - low
     - The currents move to a plot with a 67-point scale before wrdata.
     - the post script's refusal of a short file (tests/test_linearity.py)

Review of the sources bench
---------------------------

The sources bench, the linearity script, the rows and faults of the matching step and the
thinned unit were given to one reviewer who had no part in them. The reviewer's runs are its
own.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - With the deck's bias doubled (Ibias 4 uA), reference_check still passes (0.994),
       because the reference cell shares the deck's replica. Only unit_sigma_check failed
       (0.766 %), and spread_check passed.
     - medium
     - A row holds the deck's reference cell at tt to the cell16 bench's 31.77 uA within 1 %.
     - reference_current_check row
   * - 46
     - Row 43 put the whole gap between the matrix and the reference on the units' source
       contacts, which explains about half of it.
     - low
     - Row 43 and the manual give the feed's common drop and the contact's part.
     - this table and the manual
   * - 47
     - The manual said that both the matrix and the reference sit 1.1 % under 32 uA; the
       reference sits 0.5 to 0.9 % under. The manual's fault table left out the faults of
       the matching step, and the feed_strap figures were only in signoff/pending.
     - low
     - Corrected.
     - the manual
   * - 48
     - signoff/pending called the spread miss a tool limit without saying why signoff's
       ``extracted`` key, which takes a netlist of the project's own, was not used; it also
       quoted tt only, while ss_cold reads 0.137 %.
     - low
     - The row gives the reason (no extraction of the project's own models the n-well, and
       pruning Magic's resistors by value would be a guess) and the worst corner.
     - signoff/pending

Found while building the bias tile
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - A plain NMOS diode and leg (8 / 4 um) lost 6 % of the reference, because the leg's drain
       sits at VBIAS (about 1.0 V) and the diode's at its gate (about 1.25 V). A composite of
       one width with a 0.5 um upper device still lost 0.9 to 1.3 % (schematic runs).
     - high
     - Each side is a composite: 8 / 4 um under four fingers of 8 / 1 um, which holds the
       long device's drain within a few mV of the diode's.
     - unary_current row on the sources bench
   * - 50
     - At the end of the aid window, rows whose switch pair stayed on let their tails discharge
       through the cascodes into VBIAS (-2.6 % of the current tens of ns later), and legs that
       kept their gates on IREF kicked the diode's gate as their drains fell (-2.1 %). The
       settle time grew by about 1.7 us (schematic runs).
     - high
     - The rows' pairs switch off on AIDB, their units' gates (GA) park at VDDA and the legs'
       gates (GN) at VSS, each joined to VBIAS or IREF only during the window. The step left
       after the hand-over is 0.09 to 0.19 % on the extracted cells.
     - startup row and handover_pct on the startup bench
   * - 51
     - With the tile's replica extracted like the matrix ("rc"), the matrix's mean cell read
       0.17 to 0.31 % under 32 uA, outside the 0.3 % window at ss_cold, because the matrix's
       units sit about 1 mV further below the VDDA pin, behind the feed's common drop.
     - medium
     - The legs were 15 nm (0.19 %) wider than the diode, and are 25 nm (0.31 %) since the well
       tie was taken off the source rails (row 76). The mean cell reads 31.960 to 32.015 uA.
     - unary_current row (31.904 to 32.096 uA)
   * - 52
     - The sources deck's reference cell now sits on the tile's VBIAS, which aims at the
       matrix's "rc" units, so it reads 32.11 uA and reference_current_check (the cell16
       bench's 31.77 uA within 1 %) failed for a correct tile.
     - low
     - The row holds the reference to the bias bench's cell on the tile (32.096 uA at tt in
       the last run) within the same 1 %. A doubled reference still fails it, and unary_current holds the
       matrix's own cells within 0.3 % at every corner.
     - reference_current_check and unary_current rows
   * - 53
     - An operating point of the extracted matrix with the tile takes about 250 Newton
       iterations (20 s), so the corner's DC sweep and AC sweep would add about a minute to
       each of the 120 mismatch samples.
     - medium
     - The deck reads MC_MM_SWITCH and runs the corner probes in matched runs only. The
       corner rows are judged on matched runs, and vbias.py prints nothing for a sample.
     - tests/test_vbias.py (a sample prints nothing; a matched run without the file fails)
   * - 54
     - The schematic study had found the start-up transient to need reltol 1e-6. At ff_hot
       on the schematic, reltol 1e-6, 1e-5 and 1e-4 and steps of 5 and 20 ns gave 2.916 to
       2.918 us.
     - low
     - The startup deck uses reltol 1e-4 with gear and 20 ns steps. A run on the extracted
       cells takes about 6 minutes, most of it the transient.
     - startup bench
   * - 55
     - A settle time taken against the last sample can never be undecided, because the last
       sample is always inside its own band.
     - low
     - startup.py fails a run whose last exit from the band is less than five unaided time
       constants before its end.
     - tests/test_startup.py (a current still drifting with a 3 us time constant fails)

Review of the bias tile
-----------------------

The bias tile, its parts, its benches, the settle-time and VBIAS-corner scripts and their
rows were given to one reviewer who had no part in them, with the requirements, the
architecture and the issue. The reviewer ran the startup, bias and sources benches in a
clone, added probes of its own there, and read the layout generator without running it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The startup script drew the 0.1 % band around the last sample of the run. A current
       that drifts by 1 % with a 50 us time constant was reported settled at 2.41 us, and
       both the startup row and startup_check passed it.
     - high
     - The deck writes the full-scale current of its operating point with PD low, and the
       band is drawn around it. A run whose last sample lies outside the band fails as
       undecided.
     - tests/test_startup.py: the review's drift, a current still drifting at the end, a
       final value 0.2 % off, and broken final.txt files, which must all fail
   * - 57
     - The hold of five unaided time constants after the last exit capped the settle time
       that an 8 us run could report at 3.4 to 4.1 us, under the 5 us limit.
     - low
     - The hold is gone with case 56; the operating point decides.
     - startup row
   * - 58
     - The piecewise model's tail does not describe the circuit: after the hand-over the
       step decays with about 0.16 us at tt, not the model's 0.64 us, and startup_check sits
       at 0.75 only because the window, taken from the same waveform, is two thirds of the
       model. A C too small by 2 still passes (0.89 to 1.08).
     - medium
     - None yet. A window from the timer's own hand figure and a fitted decay would make the
       check independent of the waveform. Listed as codtile:miss:startup_model_capacitance.
     - tests/test_startup.py (an expected failure with the halved C)
   * - 59
     - The VBIAS corner check counted every unit's own gate wiring twice: the flat matrix
       holds it, and so does the AC run of one extracted unit (2.44 fF of its 7.84 fF). C
       read 16.97 pF instead of 14.28 pF, and the ratio 0.856 instead of about 1.02.
     - medium
     - vbias.py takes the extracted wiring on VBIAS inside ``unit_source`` and on TOP inside
       ``mos_decap`` off the AC loads.
     - tests/test_vbias.py (a case with wiring in both; loads under their own wiring fail);
       vbias_corner_check row
   * - 60
     - After the window the aid rows' tails and their pairs' n-wells floated at 3.66 to
       3.71 V, 0.4 V above VDDA, with the units' drains forward-biased into their wells.
     - medium
     - XKT (0.42 / 0.5 um) in each aid row parks the tail at VDDA on AIDD, which falls after
       AIDB has switched the pair off.
     - aid_mirror LVS; the startup bench
   * - 61
     - While aided the full-scale current sits 0.58 to 0.93 % over its final value, so the
       hand-over is a step of about 1.2 % and handover_pct gives only what is left after it.
       TM ramps slowly into a plain inverter, whose crowbar current reached 199 to 247 uA.
     - low
     - The first inverter is 4 um long, which cuts the crowbar current. The aided offset is
       not explained yet; the hand-over step is small against the 5 us row.
     - startup row and handover_pct
   * - 62
     - The VCAS sink runs in triode (2.66 uA against the 4 uA drawn), so VCAS is the balance
       of a triode NMOS and the PMOS stack. It was not run at 3.0 and 3.6 V.
     - low
     - The manual describes VCAS as it is. VCAS sits at 0.19 to 0.21 V over the corners.
     - cascode_saturation and knee_margin rows
   * - 63
     - The 0.19 % leg trim gives unary_current its margin and assumes that the replica's
       VDDA is the node that the matrix's pin sees, which dac10 has not settled.
     - low
     - The manual gives the trim and its reason. It was derived again against the matrix with
       the well tie apart (25 nm); dac10's feed will set it once more (row 76).
     - unary_current row
   * - 64
     - reference_current_check now compares two runs of the same tile and cell, and its
       centre (32.113 uA, now 32.096 uA after the tile's contacts were thinned) is copied from
       a figure that no row holds.
     - low
     - None. The check now guards the sources deck's wiring only, and unary_current holds the
       absolute current at every corner.
     - reference_current_check and unary_current rows
   * - 65
     - iq_ua leaves out the reference's 20 uA.
     - low
     - The manual says that iq_ua is the tile's own draw from VDDA.
     - bias_current row (stretch)
   * - 66
     - VBIAS is shielded only in the channel where it leaves the tile; inside, it couples
       61 fF to VCAS and 2 to 14 fF each to IREF, GN, PD, TM, GA, AIDB and AID.
     - low
     - None. These nets are static in operation; the coupling acts at start-up, which the
       startup bench runs on the extracted tile.
     - startup bench
   * - 67
     - The router's own check leaves out stripe-to-cell met2 spacing, met3 between channels
       and via1 landings.
     - low
     - None. The kit's DRC and LVS in every signoff run judge the drawn tile.
     - drc and lvs of bias_tile

Found while repairing the well tie
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 68
     - Every unit_source had its n-tap on its VDDA source rail, and Magic extracts an n-well as
       one node, so the "rc" netlist of dac10_sources joined all source rails through the well
       with a few ohms in parallel. The sources bench read 0.0048 to 0.0068 % of spread against
       the calculation's 0.0151 %, and the feed_strap copy 0.109 to 0.137 %, under the 0.2 %
       limit, where the calculation gave 1.05 %.
     - high
     - The n-tap sits on a well-tie rail of its own, VWELL, in every unit; the dummies, the
       n-well ring and the rows' well ties form one net that joins VDDA only under the pin,
       through a 0.14 um met1 strap, a via1, a met2 riser and a via2. The unit grew from 2.13
       to 2.175 um.
     - feed_strap fault on spec:spread (0.454 to 0.567 %); a build with the tie left out, whose
       LVS found the well ties as a net of their own; the tiler test that bridges one unit's
       rails
   * - 69
     - The architecture's cell table puts the dummies' sources, gates and drains on VDDA. Drawn
       that way the top and bottom rows of dummies have no VDDA at all, the side dummies'
       source rails would either end the rows on the n-well ring's met1 (VWELL) or need a spine
       across the well-tie rails, and the standalone dummy_ring would fall apart into 130 VDDA
       pieces.
     - medium
     - Every terminal of a dummy sits on its VWELL rail and its VDDA and VBIAS rails stop 0.14
       um short of its outline; dummy_ring has the one port VWELL. The dummies carry no current
       either way.
     - LVS of dummy_ring (328 devices, port VWELL) and dac10_sources; the manual's dummy_ring
       section
   * - 70
     - The first fault copy ran the dummies' source rails to their outlines but kept their
       jumpers to the well-tie rails, so every row's well tie met its source rail at both ends
       and the extracted n-well joined the rows again: the copy read 0.170 to 0.213 % and was
       caught at ss_cold only.
     - medium
     - The copy's dummies keep their jumpers on the source rail and stop their well-tie rails
       short of the ring, so the well ties meet no source rail in metal.
     - feed_strap fault (0.454 to 0.567 % at the three corners)
   * - 71
     - With the well ties apart the extracted matrix still reads 0.0077 % of spread at tt
       against the calculation's 0.0146 %, and the top row's cells differ by about 6 ppm across
       the columns against about 80 ppm in the calculation. Magic reduces the 144 x 10 um met3
       bus to one node, 0.441 ohm from the pin and 0.05 to 0.06 ohm from each strap. A row of
       via2 landings along the bus changed nothing in the extraction.
     - medium
     - None in the layout; the bus is drawn as the feed needs it. spread_check stays in
       signoff/pending with a tool: reason, and the calculation, whose own limit runs in make
       test, stands in.
     - spread_check row; characterisation/feed_network.txt
   * - 72
     - The second look at the drop (make feed-points) reads 1.47 to 1.53 times the calculation
       at the four source contacts, outside its 30 %, because the 0.441 ohm at the pin adds
       0.90 mV to every unit.
     - low
     - None; the miss is listed, and the manual gives the run's figures and what the extraction
       reads without that resistor (0.90 to 0.93).
     - characterisation/feed_points.py and its tests; codtile:miss:four_point_drop
   * - 73
     - The taller unit moved the gates' normalised places, and the sequence search, from the
       same seed and trials, found another order: worst 0.088 LSB (y squared) against 0.087
       LSB.
     - low
     - None; the new order is committed, and the search's 0.25 LSB requirement holds.
     - codtile sequence in make; signoff's rebuilt check of descriptions/dac10.sequence
   * - 74
     - The order check's test of a drain tied to its supply rail expected the spare of another
       row on the same tail, because every row's rails used to meet in the rings.
     - low
     - The test now expects only the tied cell; the rows' source rails meet only in the met3
       straps, which the check does not trace.
     - src/checks/order.rs tests

Review of the well-tie repair
-----------------------------

The repair, its fault copy, the leg trim and the docs were given to one reviewer who had no part
in them, with the requirements and the architecture. The reviewer built a copy, ran DRC, LVS and
extraction there, solved the extracted VDDA networks linearly, ran the sources deck's first
operating point at tt three times and a one-unit body-effect deck at three corners, and read the
rest.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 75
     - extresist lumps the bus: with its one bus node replaced by a ladder of 47 mohm per
       square the linear spread of the extracted network rose from 0.0094 to 0.0153 %
       (calculation 0.0146 %) and the sources deck at tt from 0.0077 to 0.0141 %, with the mean
       cell at 32.028 instead of 31.984 uA.
     - high
     - Not in the layout; the cause is the extraction (row 71). signoff/pending gives it as
       spread_check's tool: reason, and the manual says which figures it moves.
     - spread_check row; codtile:miss:trim_on_bus_artefact
   * - 76
     - The 25 nm trim is sized against a deficit of which 0.14 % at tt is the extraction's 0.90
       mV at the pin, and the first comment in src/bias.rs blamed the units' own source
       contacts, which the replica shares.
     - medium
     - The comment says what sets the deficit. The trim stays as the issue asks, derived
       against the matrix as it extracts, and the miss is listed until dac10's feed sets it.
     - unary_current row; codtile:miss:trim_on_bus_artefact
   * - 77
     - The body effect of the sources' drop is not in the calculation: on one unit a 1 mV
       source drop with the body held costs 0.180, 0.200 and 0.158 % (tt, ss_cold, ff_hot),
       while the calculation takes 1.65 /V at every corner.
     - low
     - None. The calculation's figure is 9 % low at tt and 18 % low at ss_cold, and the spread
       is still 14 times under its limit.
     - spread_check window
   * - 78
     - The patch's first comment said the extracted n-well carries none of the feed current;
       but the ring's own n-taps sit on the met1 that the copy turns into the feed, and links
       of 190 to 540 ohm in the extracted well carry about 40 % of the current from the top of
       the matrix to the bottom.
     - high
     - The comment says what the copy does, and the shunt is listed; the copy still fails
       spread at every corner.
     - feed_strap fault; codtile:miss:fault_well_shunt
   * - 79
     - spread_check, the architecture's guard against the well short, read 0.0060 % before the
       repair and 0.0077 % after, both under its floor, so it could not tell a well tie that
       rejoined the source rails.
     - medium
     - A tiler test follows the drawn met1 and fails when any unit's source rail meets the
       n-well ring's met1, or a via1 other than the tie's lands on it; a bridge in one unit and
       the fault copy's dummies both fail it.
     - src/array/tiler.rs tests
   * - 80
     - The manual gave the legs as 8.015 um and the matrix 1.5 um taller, row 51 gave 15 nm,
       spread_check still used 0.0151 %, and the dummy ring's departure from the architecture
       was only in the manual.
     - low
     - Corrected: 8.025 um, 2.88 um, spread_check centred on 0.0146 % (0.0088 to 0.0234 %), and
       row 69.
     - doc/manual.rst; signoff/dac10.toml

Found while measuring the benches' cost
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 81
     - The sources and startup decks skipped plain Newton (``option noopiter``) on the premise
       that every operating point with the tile ends in gmin stepping, and so forced gmin
       stepping on all 126 runs (132 notes in the sources runs, 15 in startup's). Without the
       option, plain Newton converges on every matched run of every bench, but in 22 of the
       120 mismatch samples of the sources bench (13 at tt, 4 at ss_cold, 5 at ff_hot) it
       cycles from its 0 V start, where every unit's gate is fully on, and still failed after
       500 iterations in tt_sample_2.
     - high
     - ``noopiter`` is gone from the decks and from feed_points.py. The sources and startup
       decks set .nodeset v(vbias)=0.98, v(vcas)=0.19 and v(iref)=1.29; all 22 samples then
       converge in 36 to 64 iterations, and a nodeset on VBIAS and IREF alone was enough in
       tt_sample_2 (on the tail or the reference pair's parked node it was not).
       ``characterisation/bench_cost.py`` runs after the sign-off in ``make signoff``, prints
       the cost table and fails when any run's log holds a note of gmin stepping, source
       stepping or a transient operating point.
     - make signoff (bench_cost.py); tests/test_bench_cost.py; make op-states
   * - 82
     - At ff_hot the gmin-stepped operating point stopped with the matrix's and the tile's
       VDDA nodes 2.51 mV above the 3.3 V supply, because its last Newton pass ends on the
       1e-3 relative tolerance. The Newton point lies 2.51 mV from it, outside the 1 mV that
       the repair asked for.
     - low
     - None in the decks. At reltol 1e-6 gmin stepping and Newton agree within 0.6 uV at
       ff_hot, and the Newton point lies within 28 uV of the tight one at every corner and in
       tt_sample_2, so the gmin point was the one in error.
     - make op-states
   * - 83
     - The switch cells' latches were left undecided: the operating point put the one-unit
       cell's slave at S low, so the clock edge at 5 ns flipped it while the other cells held.
     - low
     - .nodeset lines in the switch_cell and switch_cell_hold decks start every latch where
       D low leaves it after an edge (QM low, S high), so the first edge changes nothing.
     - switch_cell and switch_cell_hold benches
   * - 84
     - The startup transient took its initial point with PD high, because ngspice uses a PWL
       source's value at time 0 there and its DC value only for op and ac. With every unit
       off the held tails float, and at ss_cold that point needed gmin stepping.
     - medium
     - PD now rises during the first ns of the transient, which starts from the running point
       and holds the tile down for 1 us before the release.
     - startup bench; bench_cost.py
   * - 85
     - A DC sweep now converges without stepping, but the parked side of each switch pair
       and the tile's parked aid rows hold every point to about 56 Newton iterations: the
       cell16 probe's 481 points took 26,992 iterations and 116 s at tt against 6 s for the
       ramp.
     - low
     - The probe sweeps of cell16 and switch_cell stay slow ramps, for their cost; the decks
       say why.
     - cell16 and switch_cell benches
   * - 86
     - The transition charges depend on the step more than the switch_cell deck's note
       claimed. 25 ps against 5 ps moved a unary charge by up to 3.2 ps and 10 ps against
       2 ps by up to 1.1 ps; the deck's own 5 ps read up to 0.42 ps off 2 ps at ff_hot. In the
       hold bench 50 ps and 20 ps failed against 10 ps and 4 ps, and the deck's 10 ps read up
       to 1.02 ps off 4 ps.
     - medium
     - The switch_cell deck keeps 5 ps and the hold deck 10 ps. Every row these benches judge
       passes or fails the same way at both steps; a finer pair (2 ps against 0.4 ps) was not
       run.
     - codtile:miss:switch_steps; the step studies in the manual
   * - 87
     - The cost measure took each run's start from its .cmd file, which signoff writes before
       it waits for a core, so a fault's inner runs, two to a core, counted each other's time.
     - medium
     - bench_cost.py takes a run's start from its log's birth time, which signoff makes once
       the run holds its core. The earlier baseline of the faults kept the old measure.
     - tests/test_bench_cost.py (the birth time of a new file and of none)

Review of the operating-point repair
------------------------------------

The decks, bench_cost.py, op_states.py, their tests, the step studies and the docs of this
step were given to one reviewer who had no part in them. Its case of the 22 samples is in
row 81, and rows 84 and 87 above are its cases too; these are the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 88
     - One stepping note stopped bench_cost.py before it printed the table, although the
       Makefile says the table is printed either way.
     - medium
     - The script lists every stepping run after the table and then fails.
     - tests/test_bench_cost.py (one gmin note prints the table and fails)
   * - 89
     - A bench that runs a command instead of a deck writes no run.log, so bench_cost.py would
       fail with "no runs" and fail the sign-off.
     - low
     - None; no bench runs a command, and such a bench would need its own cost lines.
     - none
   * - 90
     - op_states.py studied only matched runs, where Newton converges, and its test faked a
       gmin note in a Newton run that ngspice can't print with stepping off.
     - low
     - ``make op-states`` adds tt_sample_2, and the test's Newton run falls back to a
       transient operating point, ngspice's last resort.
     - tests/test_op_states.py; make op-states
   * - 91
     - The manual said the delays moved by over 0.5 ps at every corner, and the decks' step
       comments gave the earlier studies' figures only.
     - low
     - The manual says at tt and ss_cold; the switch_cell and hold comments give the new
       figures.
     - doc/manual.rst; benches/switch_cell.sp; benches/switch_cell_hold.sp
   * - 92
     - No test held source stepping, a transient operating point or a log that names gmin
       without stepping.
     - low
     - Cases for each.
     - tests/test_bench_cost.py

Switch block
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 93
     - With one clock buffer a row on met2 supply trunks alone, the rising clock edge at the
       latches slowed from 240 ps in row 0 to 361 ps in row 8 and the arrivals spread by 31 ps
       at tt, because every buffer's current came up the trunk.
     - high
     - Trunks on met2, met3 and met4 tied at every rail, and met5 straps over the gutter with
       via4 stacks onto the VSS trunk and the buffers' VDDD rails; the pins are the straps'
       feet.
     - bench switches (clock_skew, clock_edge); the history in the manual
   * - 94
     - The clock buffer was sized on a schematic rib of 14 fF of wiring, but the extracted rib
       and stubs carry about 66 fF, so one buffer a row gave 177 to 224 ps edges.
     - high
     - Two buffers a row, the second mirrored onto the first's VDDD rail, a 0.5 um rib and two
       root buffers. The edges are 119 to 151 ps, still over 120 ps at tt and ff_hot.
     - bench switches; dac10:spec:clock_edge and codtile:miss:clock_edge_rate
   * - 95
     - The D jogs ran 0.6 um from the OUTN bus of the row below and the rib coupled 4.6 fF into
       IOUTN alone, so data and clock reached one output.
     - medium
     - The channel holds the D jogs next to their row, then the rib, then a VSS met3 line tied
       to every column's met4 shield, before the buses of the row below.
     - extraction of the block (couplings of clkr and the T nets);
       codtile:miss:output_coupling_symmetry
   * - 96
     - The deck's nodeset put every master against D, and ss_cold's operating point needed gmin
       stepping (197 iterations); one cell then missed its first transition.
     - high
     - Every master starts on D and every slave holds the S of the other level of D, the
       dummies' through pairs found by their keepers (row 113 for the rest of the operating
       point's history).
     - tests/test_switches.py (the deck's nodesets); bench_cost.py on the sign-off
   * - 97
     - The clock inverter's gate node of the extraction read up to 5.4 ps late in three cells
       whose S and SB crossed on time, so the arrival there was no arrival of the latch.
     - medium
     - A latch's arrival is the mean of its two slave clock gates.
     - tests/test_switches.py (a latch with one clock device fails; the mean of two inputs)
   * - 98
     - The five dummies stand in row 0 on the same nets, so the extraction gives their nets no
       names and the deck can't name their slaves.
     - low
     - dummy_slaves finds each dummy's S and SB as the switch gates on VSS that its keepers
       join; which of the two is S is not known, so a dummy may flip at the first edge.
     - tests/test_switches.py (the fixture's dummy)
   * - 99
     - The block takes the matrix's 144.03 um and has 0.36 um to spare; the test description
       good.toml, with a narrower unit, drew cells too wide for its matrix.
     - low
     - good.toml takes dac10's load finger and keeper length and a smaller clock buffer; the
       width check names switches.columns.
     - tests/cli.rs (wide_block.toml)
   * - 100
     - The switch block bench runs about 14 minutes of one core at each corner (1 s an
       operating-point iteration, 1,250 time points), the longest run of the sign-off, and the
       planted fault runs it three more times.
     - medium
     - reltol 1e-3 (13 % faster, within 0.5 ps), its rows first among the project's so that its
       runs start early, and the run cost in the manual.
     - bench_cost.py on the sign-off
   * - 101
     - Row 0, nearest the supply pins, crosses 7 to 11 ps ahead of the other rows; two cells of
       column 0 (which two changes from one extraction of the same drawing to the next) cross
       4 to 7 ps early on one transition and 9 to 13 ps late on the other; the binary cells lag
       by up to 7.5 ps at tt and 19 ps at ff_hot; S rising crosses 9 ps after S falling. That
       makes 30.5 to 35.9 ps of cell skew (sign-off of commit a40a9ce).
     - high
     - None yet; the causes of the column-0 cells were not found in their couplings, and the
       binary cells' dummy loads (channels at VDDD, not at the tail) are the likely cause of
       their lag, not yet separated by a run.
     - dac10:spec:cell_skew
   * - 102
     - The first sign-off of the block took 65 minutes in .ci/run, over the hour that CI may
       take: 41 of them in the faults, because signoff runs a fault's corners one after another
       and the planted early clock ran three transients of 13 minutes.
     - high
     - The deck is split into two short runs, one for each direction of S, and a tree bench runs
       the first only for the clock rows, on which the fault is judged.
     - .ci/run on a fresh clone (CI time in the closing figures)

   * - 113
     - The split decks' operating points at ss_cold need gmin stepping in the run that starts with
       S low (190 iterations) with any nodeset tried on the masters, and in both runs without
       one; holding the slaves by .ic made the fall runs at ss_cold and ff_hot step too, and a
       rise run that started with the clock high stepped at ff_hot (278 iterations).
       bench_cost.py then fails make signoff, so .ci/run fails. The cause was the tails: each
       was fed by an ideal current source, which drives its node without limit while Newton
       passes through states with both switches of a cell off. With the sources at zero, or as
       resistors from VDDA, the rise run at ff_hot took 43 iterations.
     - high
     - Each tail is fed by as many unit sources (the matrix's own circuit) as its cell's weight,
       on an ideal VBIAS at the bias bench's value at the corner, which is how dac10 will feed it.
       Both runs start with the clock low, the master on D and the slave holding the S of the
       other level of D, by nodeset. Probes of the six operating points on the extraction of
       the sign-off of commit ac86c64 took 37 to 56 iterations, with no stepping in the
       transients' own operating points.
     - .ci/run (bench_cost.py after the sign-off); tests/test_switches.py (the deck)

   * - 114
     - The unary latches in the block take 35 to 48 ps longer than the switch_cell bench's delay
       of the same weight (sign-off of commit a40a9ce), where the step allowed 20. At tt with S
       falling, about 19 ps of it is the switch cell's own wire and gate resistance: the
       sign-off extracts the switch cells "c", and an "rc" extraction read their delays 19 to
       26 ps longer and the 1-unit cell up to 7.4 ps behind the 16-unit cell. About 7.5 ps is
       the 72 latches switching together (the block with one cell switching), and about 14 ps
       the block's wiring and the tree's edge.
     - high
     - None yet: signing the switch cells off "rc" changes every switch_cell figure and is a
       step of its own.
     - codtile:miss:latch_delay_check; codtile:miss:switch_cell_rc; runs in the manual (Switch
       block bench)

   * - 115
     - Two "rc" extractions of the same switch block layout differ: 14 of 45,044 resistor values
       in the fourth or fifth digit, and which piece of a net each device terminal and label
       lands on. Over three extractions of one drawing cell_skew read between 28.25 and 32.53 ps
       at tt and 34.47 and 35.86 ps at ff_hot, and the two column-0 cells that cross off were
       rows 2 and 4, 3 and 6, and 2 and 8.
     - medium
     - None: the extraction is the sign-off's; which difference of the networks moves those
       cells was not found. The manual and the pending list name the sign-off each figure comes
       from.
     - codtile:miss:extraction_repeatability

Review of the switch block
--------------------------

The generator, the netlister, the clock buffer, the bench script, its tests, the fault and the
manual's sections of this step were given to one reviewer who had no part in them. These are
its cases; its case of the dummies' nodesets is in row 98 and that of the run cost in row 100,
and row 110 holds two.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 103
     - Tail wires over the block carry 10 fF (row 8) to 67 fF (row 0) each, up to 47 fF of it
       to other tails, and that moved a unary cell's switching time by 82 to 96 ps in the
       reviewer's runs of the extracted cell; the bench feeds ideal tail currents and times the
       gates, so it can't see this.
     - high
     - None in this step; equal tail wires (stubs to row 0) or a weight-scaled capacitance need
       the matrix's own tails too, which dac10 joins.
     - codtile:miss:tail_capacitance_spread; dac10's carry and dynamic benches
   * - 104
     - bench_cost.py read only run.log, and a command bench writes command.log, so make signoff
       failed on the new bench and its stepping notes went unread.
     - high
     - bench_cost.py reads command.log too, in the spec and in the faults.
     - tests/test_bench_cost.py (a command bench, a fault's command log with a gmin note)
   * - 105
     - The early_clock patch no longer applied without fuzz, and with cell_skew failing on the
       clean block a fault on it could catch nothing.
     - high
     - The patch is written against the tree, and the fault is judged on clock_skew, which
       passes without it.
     - tests/test_faults.py; codtile:miss:early_clock_on_cell_skew
   * - 106
     - The latch delay was counted from the mean arrival of all latches, not the latch's own,
       and the comparison with the switch_cell bench misses the 20 ps window by 6 to 11 ps and
       was recorded nowhere.
     - medium
     - Each cell's delay counts from its own latch's arrival; the comparison is in the manual
       and listed as a miss.
     - tests/test_switches.py (two latches of different arrival);
       codtile:miss:latch_delay_check
   * - 107
     - IOUTP and IOUTN are not alike: 460 and 540 fF of wiring, 88 and 153 fF to VSS, 21 and 48
       fF to VCAS, and 33.2 and 28.1 fF from the data lines.
     - medium
     - None in this step; the dynamic bench will show the cost.
     - codtile:miss:output_coupling_symmetry
   * - 108
     - clock.fingers = 2 drew VDDD stacks over column 0's data tracks, and wide clock strips or
       a short switch cell stopped the compiler with a panic.
     - medium
     - The stacks are placed between the spine and the first column, as many as fit; strips too
       wide for the rails and buffers taller than a row are refused with the key named.
     - tests/cli.rs (wide_clock.toml)
   * - 109
     - The ideal VCAS source hides kicks from the data lines that cross every row's VCAS line
       (30 fF in all).
     - low
     - None; the stand-in is named in the deck, and dac10's benches take VCAS from the tile.
     - none yet
   * - 110
     - The step of the deck had no study behind it, and the manual's drawing figures (spine,
       straps, right gutter) were out of date.
     - low
     - The study (20 ps against 5 ps, reltol 1e-3 against 1e-4) and the figures are in the
       manual.
     - doc/manual.rst
   * - 111
     - STACK_WIDTH, the unary weight and the VCAS values are fixed in switches.py, so another
       description's block would need the script changed.
     - low
     - None; dac8's block will take them from its description.
     - none yet
   * - 112
     - main() had no tests of its error paths, and --analyse skipped the latch count.
     - low
     - Tests of missing settings, a missing header and a garbled wave file; the count is
       checked before either path.
     - tests/test_switches.py (Command)
