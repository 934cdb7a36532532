Inputs of tests/test_feed_points.py, made up in the form of the extraction of dac10_sources and of the deck's wrdata table.

matrix.spice is dac10_sources cut down to two by two units and one dummy. Its inner nodes are named by their place as the extraction names them: by the whole name (net_14_565_6_495), by a piece in units of 5 nm (net_22_205_6_495__a_4441_1299t0), or only by a piece of a net that carries a schematic name (xb0_0_n1__a_2913_1734t0). One unit is a spare whose lower device ends on VDDA, and the dummy's gate is on VDDA. The other netlists are copies broken in one way, which the script must refuse: no .ends (no_ends.spice), a unit without its lower device (lone_stack.spice), two upper devices on one inner node (shared_node.spice), an inner node that no name places (no_place.spice), pieces of one node 5 nm apart (two_places.spice) and no dac10_sources (other_cell.spice).

points.txt is a table of four source voltages, four unit currents and the tails' current. The other tables are copies broken in one way: a garbled number, eight rows instead of nine, a value that is not a number, a negative current and an index out of order.

four_blocks.toml describes a matrix of two by two blocks. For it the tests write a full extracted netlist and a stand-in for ngspice, which copies a table of the tests' own into the run folder.
