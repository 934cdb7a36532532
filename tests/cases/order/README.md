Cases for `codtile check-order`. The layouts of its tests are the compiler's own matrix, built in a temporary folder or drawn in memory and then changed, so only the inputs that are not drawn live here.

garbled_sequence.toml is the good description with its sequence file pointed at the garbled sequence of tests/cases/sequence, and the check must refuse it before it reads any layout.
