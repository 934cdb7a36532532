use crate::array::floorplan::Floorplan;
use crate::description::BLOCK_UNITS;

/// Largest endpoint-fit INL that any profile may give.
pub const LIMIT_LSB: f64 = 0.25;

/// A gradient of the unit current: each unit carries 1 + error(xn, yn) unit currents at its
/// normalised gate centre.
#[derive(Clone, Copy)]
pub struct Profile {
    pub name: &'static str,
    pub error: fn(f64, f64) -> f64,
}

pub const PROFILES: [Profile; 7] = [
    Profile { name: "x", error: |x, _| 0.005 * x },
    Profile { name: "y", error: |_, y| 0.005 * y },
    Profile { name: "x + y", error: |x, y| 0.0025 * (x + y) },
    Profile { name: "x - y", error: |x, y| 0.0025 * (x - y) },
    Profile { name: "x squared", error: |x, _| 0.01 * x * x },
    Profile { name: "y squared", error: |_, y| 0.01 * y * y },
    Profile { name: "bowl", error: |x, y| 0.005 * (x * x + y * y) },
];

/// Gate centres of every unit of a square grid of blocks, in any length unit, and the
/// binary weight of each unit of the binary block (0 for a spare).
#[derive(Clone, Debug, PartialEq)]
pub struct Matrix {
    pub grid: u32,
    pub binary_slot: (u32, u32),
    /// indexed by slot, row by row from the bottom left
    pub centres: Vec<Vec<(f64, f64)>>,
    pub binary_pattern: Vec<u32>,
    /// the units' outlines together: positions are normalised to its half-sizes
    pub outline: ((f64, f64), (f64, f64)),
}

impl Matrix {
    pub fn from_floorplan(plan: &Floorplan) -> Matrix {
        let centres = plan
            .slots()
            .into_iter()
            .map(|slot| {
                (0..BLOCK_UNITS)
                    .map(|index| {
                        let (x, y) = plan.gate_centre(slot, index);
                        (x as f64, y as f64)
                    })
                    .collect()
            })
            .collect();
        let (width, height) = plan.size();
        Matrix {
            grid: plan.grid,
            binary_slot: plan.lsb_slot,
            centres,
            binary_pattern: plan.binary_pattern(),
            outline: ((0.0, 0.0), (width as f64, height as f64)),
        }
    }

    pub fn slot_index(&self, slot: (u32, u32)) -> usize {
        (slot.1 * self.grid + slot.0) as usize
    }

    /// Units of a unary cell, which is one whole block.
    pub fn unary_weight(&self) -> u32 {
        self.centres[0].len() as u32
    }

    /// Binary bits, from the units of the binary block that carry a weight: 15 give four.
    pub fn binary_bits(&self) -> u32 {
        let units = self.binary_pattern.iter().filter(|&&weight| weight > 0).count() as u32;
        (units + 1).trailing_zeros()
    }

    /// Centre and half-size of the matrix outline.
    fn extents(&self) -> ((f64, f64), (f64, f64)) {
        let (low, high) = self.outline;
        (
            ((low.0 + high.0) / 2.0, (low.1 + high.1) / 2.0),
            ((high.0 - low.0) / 2.0, (high.1 - low.1) / 2.0),
        )
    }

    /// Every unit's error in unit currents, with positions normalised to the half-sizes.
    fn unit_errors(&self, profile: &Profile) -> Vec<Vec<f64>> {
        let (centre, half) = self.extents();
        let normal = |value: f64, middle: f64, half: f64| if half > 0.0 { (value - middle) / half } else { 0.0 };
        self.centres
            .iter()
            .map(|block| {
                block
                    .iter()
                    .map(|&(x, y)| (profile.error)(normal(x, centre.0, half.0), normal(y, centre.1, half.1)))
                    .collect()
            })
            .collect()
    }

    /// Errors of every cell under one profile, in unit currents.
    pub fn cell_errors(&self, profile: &Profile) -> CellErrors {
        let units = self.unit_errors(profile);
        let unary = units.iter().map(|block| block.iter().sum()).collect();
        let binary = (0..self.binary_bits())
            .map(|bit| {
                units[self.slot_index(self.binary_slot)]
                    .iter()
                    .zip(&self.binary_pattern)
                    .filter(|(_, &weight)| weight == 1 << bit)
                    .map(|(error, _)| error)
                    .sum()
            })
            .collect();
        CellErrors {
            unary,
            binary,
            unary_weight: self.unary_weight(),
        }
    }
}

/// Current errors of the cells under one profile, in unit currents.
#[derive(Clone, Debug, PartialEq)]
pub struct CellErrors {
    /// each slot's block as a unary cell
    pub unary: Vec<f64>,
    /// each binary cell, the one-unit cell first
    pub binary: Vec<f64>,
    pub unary_weight: u32,
}

impl CellErrors {
    /// INL of every code for unary cells turned on in this order of slot indices, endpoint
    /// fit, in LSB of the fitted line.
    pub fn inl(&self, order: &[usize]) -> Vec<f64> {
        let bits = self.binary.len() as u32;
        let codes = ((order.len() as u32 + 1) << bits) as usize;
        let current = |code: usize| -> f64 {
            let unary: f64 =
                order[..code >> bits].iter().map(|&slot| self.unary_weight as f64 + self.unary[slot]).sum();
            let binary: f64 = (0..bits as usize)
                .filter(|bit| code >> bit & 1 == 1)
                .map(|bit| (1 << bit) as f64 + self.binary[bit])
                .sum();
            unary + binary
        };
        let full = (codes - 1) as f64;
        let lsb = current(codes - 1) / full;
        (0..codes).map(|code| current(code) / lsb - code as f64).collect()
    }
}

/// Profiles that one evaluation carries side by side.
const LANES: usize = 8;

/// The profiles brought to the form that the search evaluates quickly, one lane each.
///
/// With E(k) the error of code k = W m + l and s = E(full) / full, the INL is
/// (E(k) - k s) full / (full + E(full)). E(full) does not depend on the order, so the binary
/// part Q(l) - l s is fixed and only its least and greatest values matter for each m.
#[derive(Clone, Debug)]
pub struct Figures {
    profiles: usize,
    /// each slot's unary error, by lane
    unary: Vec<[f64; LANES]>,
    step: [f64; LANES],
    binary_low: [f64; LANES],
    binary_high: [f64; LANES],
    scale: [f64; LANES],
    pub unary_slots: Vec<usize>,
}

impl Figures {
    pub fn new(matrix: &Matrix) -> Figures {
        Figures::with_profiles(matrix, &PROFILES)
    }

    pub fn with_profiles(matrix: &Matrix, profiles: &[Profile]) -> Figures {
        assert!(profiles.len() <= LANES, "at most {} profiles at once", LANES);
        let binary_slot = matrix.slot_index(matrix.binary_slot);
        let unary_slots: Vec<usize> = (0..matrix.centres.len()).filter(|&slot| slot != binary_slot).collect();
        let mut figures = Figures {
            profiles: profiles.len(),
            unary: vec![[0.0; LANES]; matrix.centres.len()],
            step: [0.0; LANES],
            binary_low: [0.0; LANES],
            binary_high: [0.0; LANES],
            scale: [0.0; LANES],
            unary_slots,
        };

        for (lane, profile) in profiles.iter().enumerate() {
            let errors = matrix.cell_errors(profile);
            let bits = errors.binary.len() as u32;
            let full = (((figures.unary_slots.len() as u32 + 1) << bits) - 1) as f64;
            let unary: f64 = figures.unary_slots.iter().map(|&slot| errors.unary[slot]).sum();
            let total = unary + errors.binary.iter().sum::<f64>();
            let slope = total / full;
            let (mut low, mut high) = (f64::INFINITY, f64::NEG_INFINITY);
            for code in 0..1u32 << bits {
                let error: f64 =
                    (0..bits).filter(|bit| code >> bit & 1 == 1).map(|bit| errors.binary[bit as usize]).sum();
                let value = error - code as f64 * slope;
                low = low.min(value);
                high = high.max(value);
            }
            for (slot, error) in errors.unary.iter().enumerate() {
                figures.unary[slot][lane] = *error;
            }
            figures.step[lane] = errors.unary_weight as f64 * slope;
            figures.binary_low[lane] = low;
            figures.binary_high[lane] = high;
            figures.scale[lane] = full / (full + total);
        }
        figures
    }

    /// Each profile's figure in LSB, for unary cells turned on in this order of slot indices.
    pub fn of(&self, order: &[usize]) -> Vec<f64> {
        let mut figures = vec![0.0; self.profiles];
        self.fill(order, &mut figures);
        figures
    }

    pub fn fill(&self, order: &[usize], figures: &mut [f64]) {
        debug_assert_eq!(order.len(), self.unary_slots.len());
        let mut part = [0.0; LANES];
        let mut worst = [0.0f64; LANES];
        for m in 0..=order.len() {
            for lane in 0..LANES {
                let high = (part[lane] + self.binary_high[lane]).abs();
                let low = (part[lane] + self.binary_low[lane]).abs();
                worst[lane] = worst[lane].max(high).max(low);
            }
            if m < order.len() {
                let unary = &self.unary[order[m]];
                for lane in 0..LANES {
                    part[lane] += unary[lane] - self.step[lane];
                }
            }
        }
        for (lane, figure) in figures.iter_mut().enumerate().take(self.profiles) {
            *figure = worst[lane] * self.scale[lane];
        }
    }
}

/// The worst profile by index, the first one among equals.
pub fn worst(figures: &[f64]) -> (usize, f64) {
    figures.iter().copied().enumerate().fold((0, f64::NEG_INFINITY), |best, (index, figure)| {
        if figure > best.1 {
            (index, figure)
        } else {
            best
        }
    })
}

pub fn met(figures: &[f64]) -> bool {
    figures.iter().all(|&figure| figure <= LIMIT_LSB)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn four_blocks() -> Matrix {
        let plan = Floorplan {
            pitch: (1000, 1000),
            gate: (500, 500),
            block: (4, 4),
            grid: 2,
            lsb_slot: (0, 1),
        };
        Matrix::from_floorplan(&plan)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    #[test]
    fn four_blocks_under_x_match_the_hand_figure() {
        // The matrix runs from 0 to 8000 nm in x, so xn = (x - 4000) / 4000, and the unit
        // columns of the binary block sit at xn = -7/8, -5/8, -3/8, -1/8. With d = 0.005 / 8:
        // a left unary block is 16 x 0.005 x (-4/7) = -64 d, a right one +64 d.
        // The binary block (0, 1) holds 8 at columns 0 2 1 3 0 2 1 3 (-32 d), 4 at 1 2 1 2
        // (-16 d), 2 at 3 0 (-8 d), 1 at 0 (-7 d).
        // Order (1, 0), (0, 0), (1, 1) makes P = 0, 64, 0, 64 d after m cells, and
        // E(63) = 64 - 63 = 1 d, so the slope is d / 63 per code.
        // Code 16 gives 64 d - 16 d / 63 = 4016 d / 63, the largest magnitude (code 47 gives
        // its negative). In LSB of the fitted line, (63 + d) / 63 units:
        // 4016 d / (63 + d) = 4016 / (63 x 1600 + 1) = 4016 / 100801.
        let matrix = four_blocks();
        let errors = matrix.cell_errors(&PROFILES[0]);
        let d = 0.005 / 8.0;
        assert!(close(errors.unary[0], -64.0 * d) && close(errors.unary[1], 64.0 * d));
        assert!(close(errors.unary[3], 64.0 * d));
        for (bit, expected) in [-7.0, -8.0, -16.0, -32.0].into_iter().enumerate() {
            assert!(close(errors.binary[bit], expected * d), "bit {}: {}", bit, errors.binary[bit]);
        }

        let order = [1, 0, 3];
        let inl = errors.inl(&order);
        assert_eq!(inl.len(), 64);
        assert!(close(inl[16], 4016.0 / 100801.0), "{}", inl[16]);
        assert!(close(inl[47], -4016.0 / 100801.0), "{}", inl[47]);
        assert!(close(inl[0], 0.0) && close(inl[63], 0.0));
        let figures = Figures::new(&matrix).of(&order);
        assert!(close(figures[0], 4016.0 / 100801.0), "{}", figures[0]);
    }

    #[test]
    fn four_blocks_under_y_match_the_hand_figure() {
        // Same matrix under y, yn = (y - 4000) / 4000, d = 0.005 / 8. Bottom unary blocks are
        // -64 d, the top right one +64 d. The binary block (0, 1) is in the top row, where the
        // unit rows sit at yn = 1/8, 3/8, 5/8, 7/8: 8 on rows 0 0 1 1 2 2 3 3 (+32 d),
        // 4 on rows 0 1 2 3 (+16 d), 2 on rows 0 3 (+8 d), 1 on row 1 (+3 d).
        // E(63) = -64 - 64 + 64 + 59 = -5 d, slope -5 d / 63 per code.
        // Order (0, 0), (1, 0), (1, 1): P = 0, -64, -128, -64 d. At m = 2 the error part is
        // -128 + 160 / 63 d, and the binary part Q(l) - l s runs from 0 (l = 0) to
        // 59 + 75 / 63 (l = 15) d, all of its terms being positive, so code 32 is the worst:
        // |-128 + 160 / 63| d = 7904 d / 63. In LSB: 7904 d / (63 - 5 d) = 7904 / 100795.
        let matrix = four_blocks();
        let errors = matrix.cell_errors(&PROFILES[1]);
        let d = 0.005 / 8.0;
        for (bit, expected) in [3.0, 8.0, 16.0, 32.0].into_iter().enumerate() {
            assert!(close(errors.binary[bit], expected * d), "bit {}: {}", bit, errors.binary[bit]);
        }
        let order = [0, 1, 3];
        let inl = errors.inl(&order);
        let largest = inl.iter().fold(0.0f64, |a, &b| a.max(b.abs()));
        assert!(close(inl[32], -7904.0 / 100795.0), "{}", inl[32]);
        assert!(close(largest, 7904.0 / 100795.0));
        assert!(close(Figures::new(&matrix).of(&order)[1], 7904.0 / 100795.0));
    }

    #[test]
    fn quick_figures_agree_with_every_code() {
        let plan = Floorplan {
            pitch: (7640, 2130),
            gate: (3820, 1000),
            block: (2, 8),
            grid: 8,
            lsb_slot: (3, 4),
        };
        let matrix = Matrix::from_floorplan(&plan);
        let figures = Figures::new(&matrix);
        let mut order = figures.unary_slots.clone();
        let mut state = 7u64;
        for round in 0..4 {
            if round > 0 {
                for i in (1..order.len()).rev() {
                    state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                    order.swap(i, (state >> 33) as usize % (i + 1));
                }
            }
            let quick = figures.of(&order);
            for (profile, quick) in PROFILES.iter().zip(quick) {
                let inl = matrix.cell_errors(profile).inl(&order);
                assert_eq!(inl.len(), 1024);
                let slow = inl.iter().fold(0.0f64, |a, &b| a.max(b.abs()));
                assert!((quick - slow).abs() < 1e-12, "{} {} {}", profile.name, quick, slow);
            }
        }
    }

    #[test]
    fn outline_sets_the_scale_and_the_spare_carries_nothing() {
        // the right blocks centre on x = 6000 of the 8000 nm outline, xn = 0.5; the one-unit
        // cell sits at x = 500, xn = -7/8, and the spare at column 3 of row 2 of the binary
        // block, x = 3500, xn = -1/8
        let matrix = four_blocks();
        let binary = matrix.slot_index(matrix.binary_slot);
        let errors = matrix.cell_errors(&PROFILES[0]);
        assert!(close(errors.unary[1], 16.0 * 0.005 * 0.5));
        assert!(close(errors.binary[0], -0.005 * 0.875));
        let cells: f64 = errors.binary.iter().sum();
        let units: f64 = matrix.unit_errors(&PROFILES[0])[binary].iter().sum();
        assert!(close(units - cells, -0.005 * 0.125));
    }

    #[test]
    fn worst_is_found_in_either_order() {
        assert_eq!(worst(&[0.1, 0.3, 0.2]), (1, 0.3));
        assert_eq!(worst(&[0.3, 0.1, 0.2]), (0, 0.3));
        assert_eq!(worst(&[0.2, 0.1, 0.3]), (2, 0.3));
    }

    #[test]
    fn limit_is_inclusive() {
        assert!(met(&[0.1, LIMIT_LSB]));
        assert!(!met(&[0.1, 0.2501]));
        assert!(!met(&[0.2501, 0.1]));
        assert!(!met(&[f64::NAN]));
    }
}
