Extracted-netlist cases for benches/vbias.py and benches/startup.py, written by hand in the form of the run folder's cells.spice.

cells.spice holds dac10_sources and bias_tile with 3.35 pF from VBIAS pieces to other nets: 1.2, 0.8, 0.25 and 0.1 pF in dac10_sources (the last on a continuation line) and 0.9 and 0.1 pF in bias_tile. The capacitor between two VBIAS pieces, those on the nets VBIAS_B and VBIAS2 and the one in unit_cell must not count. It also holds an empty unit_source and mos_decap, whose own wiring the script takes off the AC loads; tests/test_vbias.py gives them capacitors of their own where it needs them.

The other files are copies of cells.spice broken in one way, and the scripts must refuse each: no capacitor from VBIAS to another net (no_vbias.spice), no bias_tile (no_tile.spice) and a capacitor value with a comma (garbled.spice).

The operating points and waveforms of the tests are written by the tests themselves into a temporary folder.
