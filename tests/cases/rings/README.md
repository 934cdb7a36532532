Cases for `codtile check-rings`. The GDS files of the ring tests are drawn by tests/rings.rs in a temporary folder, so only the inputs that are not drawn live here.

garbled.gds is seventeen bytes of plain text ("not a gds stream") in place of a GDS stream, and the check must refuse it. The local .gitignore lets it in past the project's rule that keeps GDS files out.

two_rings.toml declares the dummy ring and the n-well ring only, and no_rings.toml declares none. Both point at the unit fit of tests/cases/descriptions.
