use crate::array::floorplan::Floorplan;
use crate::array::sequence::Sequence;
use crate::checks::gradient::{self, Figures, Matrix, PROFILES};
use crate::description::{self, Description};
use crate::primitives::unit_source;
use std::path::Path;

/// Annealing temperatures in LSB, from the first trial to the last.
const HOT: f64 = 0.01;
const COLD: f64 = 0.00002;

/// Share of the trials that move one cell to another place in the order; the rest swap two.
const MOVE_SHARE: f64 = 0.5;

/// splitmix64
pub struct Random(u64);

impl Random {
    pub fn new(seed: u64) -> Random {
        Random(seed)
    }

    pub fn word(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in 0..bound.
    pub fn below(&mut self, bound: usize) -> usize {
        (((self.word() >> 11) as u128 * bound as u128) >> 53) as usize
    }

    /// Uniform in [0, 1).
    pub fn fraction(&mut self) -> f64 {
        (self.word() >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// The product's objective: the worst profile.
pub fn worst_profile(figures: &[f64]) -> f64 {
    gradient::worst(figures).1
}

/// A change to the order that can be taken back.
enum Change {
    Swap(usize, usize),
    Move(usize, usize),
}

impl Change {
    fn apply(&self, order: &mut [usize]) {
        match *self {
            Change::Swap(a, b) => order.swap(a, b),
            Change::Move(from, to) if from < to => order[from..=to].rotate_left(1),
            Change::Move(from, to) => order[to..=from].rotate_right(1),
        }
    }

    fn undo(&self, order: &mut [usize]) {
        match *self {
            Change::Swap(a, b) => order.swap(a, b),
            Change::Move(from, to) if from < to => order[from..=to].rotate_right(1),
            Change::Move(from, to) => order[to..=from].rotate_left(1),
        }
    }
}

/// Orders the unary slots by annealing from a shuffle drawn from the seed, and returns the
/// best order met and its figures. The objective is minimised.
pub fn anneal(
    figures: &Figures,
    seed: u64,
    trials: u64,
    objective: impl Fn(&[f64]) -> f64,
) -> (Vec<usize>, Vec<f64>) {
    let mut random = Random::new(seed);
    let mut order = figures.unary_slots.clone();
    for i in (1..order.len()).rev() {
        order.swap(i, random.below(i + 1));
    }

    let mut current = figures.of(&order);
    let mut score = objective(&current);
    let mut best = (order.clone(), current.clone(), score);
    let mut trial_figures = current.clone();
    let cooling = (COLD / HOT).powf(1.0 / trials as f64);
    let mut temperature = HOT;
    for _ in 0..trials {
        let a = random.below(order.len());
        let b = random.below(order.len());
        let moving = random.fraction() < MOVE_SHARE;
        temperature *= cooling;
        if a == b {
            continue;
        }

        let change = if moving { Change::Move(a, b) } else { Change::Swap(a, b) };
        change.apply(&mut order);
        figures.fill(&order, &mut trial_figures);
        let trial = objective(&trial_figures);
        if trial <= score || random.fraction() < ((score - trial) / temperature).exp() {
            score = trial;
            std::mem::swap(&mut current, &mut trial_figures);
            if score < best.2 {
                best = (order.clone(), current.clone(), score);
            }
        } else {
            change.undo(&mut order);
        }
    }
    (best.0, best.1)
}

pub fn matrix(description: &Description) -> Matrix {
    let plan = Floorplan::new(description, &unit_source::draw(description.unit));
    Matrix::from_floorplan(&plan)
}

pub fn to_sequence(matrix: &Matrix, order: &[usize]) -> Sequence {
    let grid = matrix.grid;
    Sequence {
        grid,
        binary: matrix.binary_slot,
        unary: order.iter().map(|&index| (index as u32 % grid, index as u32 / grid)).collect(),
    }
}

pub fn to_order(matrix: &Matrix, sequence: &Sequence) -> Vec<usize> {
    sequence.unary.iter().map(|&slot| matrix.slot_index(slot)).collect()
}

/// Each profile's figure, the worst and the verdict, one line each.
pub fn report(figures: &[f64]) -> Vec<String> {
    let mut lines: Vec<String> = PROFILES
        .iter()
        .zip(figures)
        .map(|(profile, figure)| format!("{:<10} {:.3} LSB", profile.name, figure))
        .collect();
    let (index, worst) = gradient::worst(figures);
    lines.push(format!("{:<10} {:.3} LSB ({})", "worst", worst, PROFILES[index].name));
    lines.push(if gradient::met(figures) { "sequence met" } else { "sequence missed" }.to_string());
    lines
}

/// Comment lines of a written sequence file.
pub fn comments(description_path: &Path, description: &Description, figures: &[f64]) -> Vec<String> {
    let summary: Vec<String> =
        PROFILES.iter().zip(figures).map(|(profile, figure)| format!("{} {:.3}", profile.name, figure)).collect();
    vec![
        format!("written by `codtile sequence` from {}", description_path.display()),
        format!("seed {}, {} trials", description.seed, description.trials),
        format!("INL in LSB: {}", summary.join(", ")),
    ]
}

pub fn run(path: &Path, check: Option<&Path>, out: Option<&Path>) -> Result<bool, String> {
    let description = description::read(path).map_err(|e| e.to_string())?;
    let matrix = matrix(&description);
    let figures = Figures::new(&matrix);

    if let Some(file) = check {
        let sequence = Sequence::read_file(file, &description)?;
        let values = figures.of(&to_order(&matrix, &sequence));
        println!("{}", file.display());
        for line in report(&values) {
            println!("{}", line);
        }
        return Ok(gradient::met(&values));
    }

    let (order, values) = anneal(&figures, description.seed, description.trials, worst_profile);
    let sequence = to_sequence(&matrix, &order);
    sequence.check(&description).map_err(|e| format!("the searched sequence: {}", e))?;
    let target = out.unwrap_or(&description.sequence_path);
    let text = sequence.text(&comments(path, &description, &values));
    std::fs::write(target, text).map_err(|e| format!("{}: can't write: {}", target.display(), e))?;
    for line in report(&values) {
        println!("{}", line);
    }
    println!("wrote {}", target.display());
    Ok(gradient::met(&values))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dac10() -> Description {
        description::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("descriptions/dac10.toml")).unwrap()
    }

    #[test]
    fn report_names_the_worst_wherever_it_sits() {
        let first = report(&[0.30, 0.1, 0.1, 0.1, 0.1, 0.1, 0.2]);
        assert_eq!(first[7], "worst      0.300 LSB (x)");
        assert_eq!(first[8], "sequence missed");
        let last = report(&[0.2, 0.1, 0.1, 0.1, 0.1, 0.1, 0.24]);
        assert_eq!(last[7], "worst      0.240 LSB (bowl)");
        assert_eq!(last[8], "sequence met");
        assert_eq!(last[5], "y squared  0.100 LSB");
    }

    #[test]
    fn report_misses_just_past_the_limit() {
        let mut figures = [0.1; 7];
        figures[5] = 0.25;
        assert_eq!(report(&figures)[8], "sequence met");
        figures[5] = 0.2501;
        assert_eq!(report(&figures)[8], "sequence missed");
    }

    #[test]
    fn moves_undo() {
        let start: Vec<usize> = (0..6).collect();
        for change in [Change::Swap(1, 4), Change::Move(1, 4), Change::Move(4, 1), Change::Move(0, 5)] {
            let mut order = start.clone();
            change.apply(&mut order);
            assert_ne!(order, start);
            change.undo(&mut order);
            assert_eq!(order, start);
        }
        let mut order = start.clone();
        Change::Move(1, 4).apply(&mut order);
        assert_eq!(order, vec![0, 2, 3, 4, 1, 5]);
        Change::Move(4, 1).apply(&mut order);
        assert_eq!(order, start);
    }

    #[test]
    fn annealing_keeps_every_slot_and_repeats_with_the_seed() {
        let description = dac10();
        let matrix = matrix(&description);
        let figures = Figures::new(&matrix);
        let (order, values) = anneal(&figures, 3, 2000, worst_profile);
        let (again, _) = anneal(&figures, 3, 2000, worst_profile);
        let (other, _) = anneal(&figures, 4, 2000, worst_profile);
        assert_eq!(order, again);
        assert_ne!(order, other);
        assert_eq!(values, figures.of(&order));
        to_sequence(&matrix, &order).check(&description).unwrap();
        assert_eq!(to_order(&matrix, &to_sequence(&matrix, &order)), order);
    }

    #[test]
    fn annealing_beats_its_start() {
        let figures = Figures::new(&matrix(&dac10()));
        let (_, start) = anneal(&figures, 1, 0, worst_profile);
        let (_, end) = anneal(&figures, 1, 20000, worst_profile);
        assert!(worst_profile(&end) < worst_profile(&start) / 2.0, "{:?} {:?}", start, end);
    }
}
