Cases for `codtile check-rings`. The GDS files of the ring tests are drawn by tests/rings.rs in a temporary folder, so only the inputs that are not drawn live here.

garbled_stream.txt is seventeen bytes of plain text ("not a gds stream") that the tests hand to the checks as the matrix's GDS, and the checks must refuse it.

two_rings.toml declares the dummy ring and the n-well ring only, and no_rings.toml declares none. Both point at the unit fit of tests/cases/descriptions.
