use crate::description::{Description, BLOCK_UNITS};
use crate::geometry::Cell;
use crate::tech::DIFF;

/// Where every unit of the source matrix sits. The origin is the bottom left corner of the
/// active units; units abut at the pitch of the unit_source outline, with no gap between
/// blocks. Slots are (column, row) of a block, units are numbered row by row inside it.
#[derive(Clone, Debug, PartialEq)]
pub struct Floorplan {
    pub pitch: (i64, i64),
    /// centre of the unit's gates, from the unit's own bottom left corner
    pub gate: (i64, i64),
    /// units across and down in one block
    pub block: (u32, u32),
    pub grid: u32,
    pub lsb_slot: (u32, u32),
}

/// Block shapes that hold four 2 x 2 quads.
const SHAPES: [(u32, u32); 2] = [(4, 4), (2, 8)];

impl Floorplan {
    pub fn new(description: &Description, unit: &Cell) -> Floorplan {
        let outline = unit.outline.expect("unit without an outline");
        let diff = unit.shapes_on(DIFF).next().expect("unit without diffusion");
        let (cx, cy) = diff.centre();
        let pitch = (outline.width(), outline.height());
        Floorplan {
            pitch,
            gate: (cx - outline.x0, cy - outline.y0),
            block: description.block,
            grid: description.grid,
            lsb_slot: description.lsb_slot,
        }
    }

    /// The block shape that brings the matrix nearest to square.
    pub fn squarest(pitch: (i64, i64), grid: u32) -> (u32, u32) {
        let ratio = |(across, down): (u32, u32)| {
            let width = (pitch.0 * (across * grid) as i64) as f64;
            let height = (pitch.1 * (down * grid) as i64) as f64;
            (width / height).max(height / width)
        };
        *SHAPES
            .iter()
            .min_by(|a, b| ratio(**a).partial_cmp(&ratio(**b)).unwrap())
            .unwrap()
    }

    pub fn block_size(&self) -> (i64, i64) {
        (self.pitch.0 * self.block.0 as i64, self.pitch.1 * self.block.1 as i64)
    }

    /// Size of the active matrix.
    pub fn size(&self) -> (i64, i64) {
        let (width, height) = self.block_size();
        (width * self.grid as i64, height * self.grid as i64)
    }

    /// Every slot, row by row from the bottom left.
    pub fn slots(&self) -> Vec<(u32, u32)> {
        (0..self.grid)
            .flat_map(|row| (0..self.grid).map(move |column| (column, row)))
            .collect()
    }

    /// Column and row of a unit inside its block.
    pub fn place_in_block(&self, index: u32) -> (u32, u32) {
        (index % self.block.0, index / self.block.0)
    }

    /// Bottom left corner of a unit's outline.
    pub fn unit_origin(&self, slot: (u32, u32), index: u32) -> (i64, i64) {
        let (width, height) = self.block_size();
        let (column, row) = self.place_in_block(index);
        (
            slot.0 as i64 * width + column as i64 * self.pitch.0,
            slot.1 as i64 * height + row as i64 * self.pitch.1,
        )
    }

    pub fn gate_centre(&self, slot: (u32, u32), index: u32) -> (i64, i64) {
        let (x, y) = self.unit_origin(slot, index);
        (x + self.gate.0, y + self.gate.1)
    }

    /// Weight of the binary cell that each unit of the binary block belongs to, 0 for the
    /// spare. Each weight's units are spread about the block's centre.
    pub fn binary_pattern(&self) -> Vec<u32> {
        let rows: &[&[u32]] = match self.block {
            // rows from the bottom
            (2, 8) => &[&[8, 8], &[4, 4], &[8, 8], &[2, 2], &[1, 0], &[8, 8], &[4, 4], &[8, 8]],
            (4, 4) => &[&[8, 4, 8, 2], &[1, 8, 4, 8], &[8, 4, 8, 0], &[2, 8, 4, 8]],
            shape => panic!("no binary pattern for blocks of {:?}", shape),
        };
        let pattern: Vec<u32> = rows.iter().flat_map(|row| row.iter().copied()).collect();
        assert_eq!(pattern.len() as u32, BLOCK_UNITS);
        pattern
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plan(block: (u32, u32)) -> Floorplan {
        Floorplan {
            pitch: (7640, 2130),
            gate: (3820, 1000),
            block,
            grid: 8,
            lsb_slot: (3, 4),
        }
    }

    #[test]
    fn wide_units_stack_in_tall_blocks() {
        assert_eq!(Floorplan::squarest((7640, 2130), 8), (2, 8));
        assert_eq!(Floorplan::squarest((2130, 2130), 8), (4, 4));
        assert_eq!(Floorplan::squarest((2130, 7640), 8), (4, 4));
    }

    #[test]
    fn units_abut_across_blocks() {
        let plan = plan((2, 8));
        assert_eq!(plan.unit_origin((0, 0), 0), (0, 0));
        assert_eq!(plan.unit_origin((0, 0), 1), (7640, 0));
        assert_eq!(plan.unit_origin((0, 0), 15), (7640, 7 * 2130));
        assert_eq!(plan.unit_origin((1, 1), 0), (2 * 7640, 8 * 2130));
        assert_eq!(plan.size(), (16 * 7640, 64 * 2130));
        assert_eq!(plan.gate_centre((1, 0), 2), (2 * 7640 + 3820, 2130 + 1000));
    }

    #[test]
    fn binary_weights_fill_the_block_once() {
        for shape in SHAPES {
            let pattern = plan(shape).binary_pattern();
            for weight in [8, 4, 2, 1, 0] {
                let count = pattern.iter().filter(|&&w| w == weight).count() as u32;
                assert_eq!(count, weight.max(1), "{:?} weight {}", shape, weight);
            }
        }
    }
}
