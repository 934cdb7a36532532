# codtile

codtile compiles matched PMOS current-source arrays and their bias distribution for sky130,
with the 3.3 V devices `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__nfet_g5v0d10v5`.
From one description it writes GDS (gds21), LEF (lef21) and SPICE for every cell. The first
product is the array of a 10-bit segmented current-steering DAC (6 unary MSBs, 4 binary LSBs,
2 uA unit) with its bias tile. This release holds the compiler, the matching budget, the unit
fit, the current cell (`unit_source`, `latch_driver`, and the switch pair and switch cell of
every weight: 16, 8, 4, 2 and 1 units) and the source matrix `dac10_sources` with its
switching sequence, dummy ring, n-well and substrate rings and VDDA feed, with its INL, DNL
and spread from the extracted matrix, and the bias tile `bias_tile` (20 uA reference input,
replica mirror, VCAS, power-down, start-up aid and decoupling) with its parts
`diode_mirror`, `aid_mirror`, `mos_decap` and `switch_pair_10`, and the switch block
`dac10_switches` (the 67 switch cells under the matrix with a buffered clock tree of
`clock_buffer` cells, output buses, VCAS lines and the tails brought up to the matrix's pins).

## Use

    make        # builds the compiler and writes build/gds, build/lef and build/spice
    make test   # cargo test, the Python tests, the budget, the ring and order checks, the feed network,
                # then signoff run, the pending list and the benches' cost table

`make test` needs a machine with the sky130A PDK in `$PDK_ROOT`, ngspice, Magic, netgen,
KLayout, Rust and Python 3 with numpy. `.ci/run` installs the rest and runs `make test`.

| Command | Does |
|---|---|
| `codtile build descriptions/dac10.toml` | writes the views of every cell of the description under `build/` |
| `codtile build descriptions/dac10.toml --cell latch_driver` | writes the views of the named cells only |
| `codtile netlist descriptions/dac10.toml bias_tile` | prints the SPICE of one cell |
| `codtile budget descriptions/dac10.toml` | recomputes the matching budget and holds the unit fit to it |
| `codtile sequence descriptions/dac10.toml` | searches the switching sequence and rewrites `descriptions/dac10.sequence` |
| `codtile check-rings descriptions/dac10.toml` | holds every ring of `build/gds/dac10_sources.gds` present, closed and around the matrix |
| `codtile check-order descriptions/dac10.toml` | traces every tail pin of `build/gds/dac10_sources.gds` to the block that the sequence gives it |
| `python3 characterisation/feed_network.py` | solves the VDDA feed's resistor network and rewrites its report |
| `make feed-points` | extracts the matrix and compares the VDDA drop at four source contacts with the feed calculation |
| `make op-states` | finds the sources bench's operating point by plain Newton, by gmin stepping and at a tight tolerance, from the last sign-off's runs |
| `python3 characterisation/bench_cost.py build/signoff/dac10` | prints the core time of every bench and fault of the last sign-off, and fails on any operating point that needed stepping |
| `make fit` | reruns the unit-source Monte Carlo fit and rewrites `characterisation/unit_fit.toml` |
| `make update-views` | copies the built LEF into `views/lef`, where signoff holds them to the build |

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and does
not contain. `make test` runs `signoff run signoff/dac10.toml`: the kit's KLayout DRC deck and
Magic's full rules, netgen LVS with device sizes, Magic extraction, the LEF check and the
project's benches (switches, tree, cell16, switch_cell, switch_cell_hold, bias, startup and sources,
the last with 40 mismatch samples a corner) on the extracted netlists at tt, ss_cold and ff_hot, the rebuilt check of the committed LEF, sequence and feed report, and the
project's faults. The last line of its output is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make test` prints after the
run. After the verdict, `make test` prints the benches' cost table and fails if any
operating point needed gmin or source stepping. The specification's limits are the locked
copies in `signoff/*.limits.toml`.

The reference manual is `doc/manual.rst`, and the design review table is `doc/design_review.rst`.
