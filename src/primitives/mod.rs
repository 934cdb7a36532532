pub mod bias_tile;
pub mod clock_buffer;
pub mod device;
pub mod diode_mirror;
pub mod latch_driver;
pub mod mos;
pub mod mos_decap;
pub mod rings;
pub mod router;
pub mod switch_block;
pub mod switch_cell;
pub mod switch_pair;
pub mod unit_source;

use crate::geometry::{Cell, Rect};
use crate::tech::{BOUNDARY, HVI, NWELL};

/// Fills the outline with n-well, the thick-oxide marker and the cell boundary.
fn finish_well(cell: &mut Cell, outline: Rect) {
    cell.add(NWELL, outline);
    cell.add(HVI, outline);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell.normalise();
}
