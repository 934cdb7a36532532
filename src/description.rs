use serde::Deserialize;
use std::fmt;
use std::path::{Path, PathBuf};

/// An error that names the file and, where there is one, the key.
#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub file: PathBuf,
    pub key: Option<String>,
    pub message: String,
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.key {
            Some(key) => write!(f, "{}: key {}: {}", self.file.display(), key, self.message),
            None => write!(f, "{}: {}", self.file.display(), self.message),
        }
    }
}

impl std::error::Error for Error {}

fn error(file: &Path, key: &str, message: impl Into<String>) -> Error {
    Error {
        file: file.to_path_buf(),
        key: Some(key.to_string()),
        message: message.into(),
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Raw {
    pub name: String,
    pub bits: u32,
    pub unary_bits: u32,
    pub unit_current_ua: f64,
    pub unit: RawUnit,
    pub switch: RawDevice,
    pub cascode: RawDevice,
    pub latch: RawLatch,
    pub matrix: RawMatrix,
    pub sequence: RawSequence,
    pub feed: RawFeed,
    pub switches: RawSwitches,
    pub clock: RawClock,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawSwitches {
    /// columns of switch cells at the cell's own pitch under the matrix
    pub columns: u32,
    /// column of each binary cell, largest weight first
    pub binary_columns: Vec<u32>,
}

/// One clock buffer: two inverters on one NMOS and one PMOS strip, the second of `fingers`
/// fingers, every finger of the strip's width.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawClock {
    pub l_um: f64,
    pub n_w_um: f64,
    pub p_w_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawMatrix {
    /// units across and down in one block: [4, 4] or [2, 8]
    pub block: [u32; 2],
    /// block column and row of the binary block, counted from the bottom left
    pub lsb_slot: [u32; 2],
    pub rings: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawSequence {
    /// written by `codtile sequence`, read by the tiler and the netlister; relative to the description
    pub file: String,
    pub seed: u64,
    pub trials: u64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawFeed {
    pub bus_w_um: f64,
    pub strap_w_um: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawUnit {
    /// result of the unit fit, relative to the description
    pub fit: String,
}

/// A device of the switch pair: width per unit of weight, and length.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawDevice {
    pub unit_w_um: f64,
    pub l_um: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawLatch {
    pub l_um: f64,
    pub stack_w_um: f64,
    pub keeper_n_w_um: f64,
    pub keeper_p_w_um: f64,
    pub keeper_p_l_um: f64,
    pub inverter_n_w_um: f64,
    pub inverter_p_w_um: f64,
    pub load_unit_w_um: f64,
    pub load_finger_w_um: f64,
}

#[derive(Debug, Deserialize)]
struct FitFile {
    chosen: FitChoice,
}

#[derive(Debug, Deserialize)]
struct FitChoice {
    w_um: f64,
    l_um: f64,
    devices: usize,
    sigma_pct: f64,
}

/// Unit source sizes in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct UnitSize {
    pub width: i64,
    pub length: i64,
    pub devices: usize,
}

/// Switch pair sizes of one weight, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SwitchSize {
    pub weight: u32,
    pub switch_width: i64,
    pub switch_length: i64,
    pub cascode_width: i64,
    pub cascode_length: i64,
}

/// Width per unit of weight and length of one switch pair device, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DeviceSize {
    pub unit_width: i64,
    pub length: i64,
}

/// Latch driver sizes in nanometres. Every latch device has the common length but the
/// PMOS keepers, which are long so that the rising output waits for the falling one.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchSize {
    pub length: i64,
    pub stack_width: i64,
    pub keeper_n_width: i64,
    pub keeper_p_width: i64,
    pub keeper_p_length: i64,
    pub inverter_n_width: i64,
    pub inverter_p_width: i64,
}

/// Dummy gate load on each latch output of a binary cell: a PMOS capacitor to VDDD drawn
/// in equal fingers, at the switch length. A cell with `missing` units fewer than the
/// unary one gets `unit_width * missing` in as few fingers as the finger width allows.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoadSize {
    pub finger_width: i64,
    pub fingers: usize,
    pub length: i64,
}

/// Clock buffer sizes in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ClockSize {
    pub length: i64,
    pub n_width: i64,
    pub p_width: i64,
    pub fingers: usize,
}

/// Rings around the source matrix, innermost first.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Ring {
    Dummy,
    Nwell,
    Substrate,
}

impl Ring {
    pub const ALL: [Ring; 3] = [Ring::Dummy, Ring::Nwell, Ring::Substrate];

    pub fn name(self) -> &'static str {
        match self {
            Ring::Dummy => "dummy_ring",
            Ring::Nwell => "nwell_ring",
            Ring::Substrate => "substrate_ring",
        }
    }
}

/// Units in one block of the matrix; the binary block holds every binary cell and a spare.
pub const BLOCK_UNITS: u32 = 16;

/// Least width of a thick-oxide device that the kit's models cover.
pub const LEAST_WIDTH: i64 = 420;

#[derive(Clone, Debug)]
pub struct Description {
    pub path: PathBuf,
    pub name: String,
    pub bits: u32,
    pub unary_bits: u32,
    pub unit_current_ua: f64,
    pub unit: UnitSize,
    pub unit_sigma_pct: f64,
    pub fit_path: PathBuf,
    pub switch: DeviceSize,
    pub cascode: DeviceSize,
    pub latch: LatchSize,
    pub load_unit_width: i64,
    pub load_finger_width: i64,
    /// blocks along each side of the square matrix
    pub grid: u32,
    /// units across and down in one block
    pub block: (u32, u32),
    pub lsb_slot: (u32, u32),
    /// declared rings, innermost first
    pub rings: Vec<Ring>,
    pub sequence_path: PathBuf,
    pub seed: u64,
    pub trials: u64,
    pub bus_width: i64,
    pub strap_width: i64,
    pub columns: u32,
    pub binary_columns: Vec<u32>,
    pub clock: ClockSize,
}

impl Description {
    /// Unary cells of the matrix, one block each.
    pub fn unary_cells(&self) -> u32 {
        (1 << self.unary_bits) - 1
    }

    /// Units of the matrix across and down, without the dummy ring.
    pub fn matrix_units(&self) -> (u32, u32) {
        (self.grid * self.block.0, self.grid * self.block.1)
    }

    pub fn sources_name(&self) -> String {
        format!("{}_sources", self.name)
    }

    pub fn binary_bits(&self) -> u32 {
        self.bits - self.unary_bits
    }

    /// Units of the unary cell, the largest weight.
    pub fn unary_weight(&self) -> u32 {
        1 << self.binary_bits()
    }

    /// Weights of the switch cells, unary first, then the binary ones from the largest.
    pub fn weights(&self) -> Vec<u32> {
        let mut weights = vec![self.unary_weight()];
        weights.extend((0..self.binary_bits()).rev().map(|bit| 1 << bit));
        weights
    }

    pub fn pair(&self, weight: u32) -> SwitchSize {
        SwitchSize {
            weight,
            switch_width: self.switch.unit_width * weight as i64,
            switch_length: self.switch.length,
            cascode_width: self.cascode.unit_width * weight as i64,
            cascode_length: self.cascode.length,
        }
    }

    /// The dummy gate load of a binary cell; the unary cell has none.
    pub fn load(&self, weight: u32) -> Option<LoadSize> {
        let missing = self.unary_weight().checked_sub(weight).filter(|&m| m > 0)? as i64;
        let total = self.load_unit_width * missing;
        let fingers = ((total + self.load_finger_width - 1) / self.load_finger_width).max(1);
        let grid = crate::tech::GRID.value;
        Some(LoadSize {
            finger_width: (total / fingers).div_euclid(grid) * grid,
            fingers: fingers as usize,
            length: self.switch.length,
        })
    }

    /// Cells that the description builds, in build order.
    pub fn cells(&self) -> Vec<String> {
        let mut cells = vec!["unit_source".to_string(), "latch_driver".to_string()];
        cells.extend(self.weights().iter().map(|w| format!("switch_pair_{}", w)));
        cells.extend(self.weights().iter().map(|w| format!("switch_cell_{}", w)));
        cells.extend(self.rings.iter().map(|ring| ring.name().to_string()));
        cells.push(self.sources_name());
        cells.push(crate::bias::replica_pair(self));
        cells.extend(["mos_decap", "diode_mirror", "aid_mirror", "bias_tile", "clock_buffer"].map(str::to_string));
        cells.push(self.switches_name());
        cells
    }

    pub fn switches_name(&self) -> String {
        format!("{}_switches", self.name)
    }
}

fn parse_toml<'a, T: Deserialize<'a>>(file: &Path, text: &'a str) -> Result<T, Error> {
    let deserializer = toml::Deserializer::parse(text).map_err(|e| Error {
        file: file.to_path_buf(),
        key: None,
        message: format!("not valid TOML: {}", e.message()),
    })?;
    serde_path_to_error::deserialize(deserializer).map_err(|e| {
        let key = e.path().to_string();
        let message = e.into_inner().message().to_string();
        Error {
            file: file.to_path_buf(),
            key: if key == "." { None } else { Some(key) },
            message,
        }
    })
}

/// Length in micrometres to nanometres on the 5 nm grid.
fn length(file: &Path, key: &str, um: f64, least_nm: i64) -> Result<i64, Error> {
    if !um.is_finite() || um <= 0.0 {
        return Err(error(file, key, format!("{} um is not a length", um)));
    }
    let nm = um * 1000.0;
    let rounded = nm.round() as i64;
    if (nm - rounded as f64).abs() > 1e-6 || rounded % crate::tech::GRID.value != 0 {
        return Err(error(file, key, format!("{} um is off the 5 nm grid", um)));
    }
    if rounded < least_nm {
        return Err(error(file, key, format!("{} um is under the {} um minimum", um, least_nm as f64 / 1000.0)));
    }
    Ok(rounded)
}

pub fn read(path: &Path) -> Result<Description, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error {
        file: path.to_path_buf(),
        key: None,
        message: format!("can't read: {}", e),
    })?;
    let raw: Raw = parse_toml(path, &text)?;

    if raw.name.trim().is_empty() {
        return Err(error(path, "name", "empty"));
    }
    if raw.bits == 0 {
        return Err(error(path, "bits", "0 bits"));
    }
    if raw.bits > 16 {
        return Err(error(path, "bits", format!("{} bits is past the 16 that the matrix can hold", raw.bits)));
    }
    if raw.unary_bits > raw.bits {
        return Err(error(
            path,
            "unary_bits",
            format!("{} unary bits is more than the {} bits", raw.unary_bits, raw.bits),
        ));
    }
    if !raw.unit_current_ua.is_finite() || raw.unit_current_ua <= 0.0 {
        return Err(error(path, "unit_current_ua", format!("unit current of {} uA", raw.unit_current_ua)));
    }

    let poly_13 = crate::tech::POLY_13.value;
    let device = |key: &str, raw: &RawDevice| -> Result<DeviceSize, Error> {
        Ok(DeviceSize {
            unit_width: length(path, &format!("{}.unit_w_um", key), raw.unit_w_um, 1)?,
            length: length(path, &format!("{}.l_um", key), raw.l_um, poly_13)?,
        })
    };
    let switch = device("switch", &raw.switch)?;
    let cascode = device("cascode", &raw.cascode)?;
    // the one-unit cell has the narrowest pair
    for (key, size) in [("switch", switch), ("cascode", cascode)] {
        if size.unit_width < LEAST_WIDTH {
            return Err(error(
                path,
                &format!("{}.unit_w_um", key),
                format!(
                    "the 1-unit {} would be {} um wide, under the {} um least width",
                    key,
                    size.unit_width as f64 / 1000.0,
                    LEAST_WIDTH as f64 / 1000.0
                ),
            ));
        }
    }

    // one diffusion strip carries both, so they share a width; lengths may differ
    if cascode.unit_width != switch.unit_width {
        return Err(error(
            path,
            "cascode.unit_w_um",
            format!(
                "{} um differs from switch.unit_w_um, and the switch pair draws both on one strip",
                cascode.unit_width as f64 / 1000.0
            ),
        ));
    }

    let latch = &raw.latch;
    let latch = LatchSize {
        length: length(path, "latch.l_um", latch.l_um, poly_13)?,
        stack_width: length(path, "latch.stack_w_um", latch.stack_w_um, LEAST_WIDTH)?,
        keeper_n_width: length(path, "latch.keeper_n_w_um", latch.keeper_n_w_um, LEAST_WIDTH)?,
        keeper_p_width: length(path, "latch.keeper_p_w_um", latch.keeper_p_w_um, LEAST_WIDTH)?,
        keeper_p_length: length(path, "latch.keeper_p_l_um", latch.keeper_p_l_um, poly_13)?,
        inverter_n_width: length(path, "latch.inverter_n_w_um", latch.inverter_n_w_um, LEAST_WIDTH)?,
        inverter_p_width: length(path, "latch.inverter_p_w_um", latch.inverter_p_w_um, LEAST_WIDTH)?,
    };
    let load_unit_width = length(path, "latch.load_unit_w_um", raw.latch.load_unit_w_um, 1)?;
    let load_finger_width = length(path, "latch.load_finger_w_um", raw.latch.load_finger_w_um, LEAST_WIDTH)?;

    let (grid, lsb_slot) = matrix(path, &raw)?;
    let block = match raw.matrix.block {
        [4, 4] => (4, 4),
        [2, 8] => (2, 8),
        [across, down] => {
            return Err(error(
                path,
                "matrix.block",
                format!("[{}, {}] is no block of four 2 x 2 quads ([4, 4] or [2, 8])", across, down),
            ))
        }
    };
    let rings = rings(path, &raw.matrix.rings)?;
    if raw.sequence.trials == 0 {
        return Err(error(path, "sequence.trials", "no trials"));
    }
    if raw.sequence.file.trim().is_empty() {
        return Err(error(path, "sequence.file", "empty"));
    }
    let bus_width = length(path, "feed.bus_w_um", raw.feed.bus_w_um, crate::tech::MET3_1.value)?;
    let strap_width = length(path, "feed.strap_w_um", raw.feed.strap_w_um, crate::tech::MET3_1.value)?;

    if raw.switches.columns == 0 {
        return Err(error(path, "switches.columns", "no columns"));
    }
    let binary_bits = (raw.bits - raw.unary_bits) as usize;
    if raw.switches.binary_columns.len() != binary_bits {
        let have = raw.switches.binary_columns.len();
        let message = if have < binary_bits {
            format!("weight {} has no switch cell: {} columns for {} binary weights", 1u32 << (binary_bits - have - 1), have, binary_bits)
        } else {
            format!("{} columns for {} binary weights", have, binary_bits)
        };
        return Err(error(path, "switches.binary_columns", message));
    }
    if let Some(column) = raw.switches.binary_columns.iter().find(|&&c| c >= raw.switches.columns) {
        return Err(error(
            path,
            "switches.binary_columns",
            format!("column {} is past the {} columns", column, raw.switches.columns),
        ));
    }
    let fingers = raw.clock.fingers;
    if fingers == 0 || fingers % 2 != 0 {
        return Err(error(path, "clock.fingers", format!("{} fingers: the output stage takes an even number", fingers)));
    }
    let clock = ClockSize {
        length: length(path, "clock.l_um", raw.clock.l_um, poly_13)?,
        n_width: length(path, "clock.n_w_um", raw.clock.n_w_um, LEAST_WIDTH)?,
        p_width: length(path, "clock.p_w_um", raw.clock.p_w_um, LEAST_WIDTH)?,
        fingers: fingers as usize,
    };
    if clock.n_width + clock.p_width > crate::primitives::clock_buffer::STRIPS {
        return Err(error(
            path,
            "clock.p_w_um",
            format!(
                "{} um of NMOS and PMOS strip do not fit between the rails ({} um)",
                (clock.n_width + clock.p_width) as f64 / 1000.0,
                crate::primitives::clock_buffer::STRIPS as f64 / 1000.0
            ),
        ));
    }

    let base = path.parent().unwrap_or(Path::new("."));
    let sequence_path = base.join(&raw.sequence.file);
    let fit_path = base.join(&raw.unit.fit);
    let fit_text = std::fs::read_to_string(&fit_path).map_err(|e| {
        error(path, "unit.fit", format!("can't read {}: {}", fit_path.display(), e))
    })?;
    let fit: FitFile = parse_toml(&fit_path, &fit_text)?;
    let unit = UnitSize {
        width: length(&fit_path, "chosen.w_um", fit.chosen.w_um, 420)?,
        length: length(&fit_path, "chosen.l_um", fit.chosen.l_um, poly_13)?,
        devices: fit.chosen.devices,
    };
    if unit.devices < 2 {
        return Err(error(&fit_path, "chosen.devices", "a unit source stacks two devices or more"));
    }
    if !fit.chosen.sigma_pct.is_finite() || fit.chosen.sigma_pct <= 0.0 {
        return Err(error(&fit_path, "chosen.sigma_pct", format!("{} is not a sigma", fit.chosen.sigma_pct)));
    }

    Ok(Description {
        path: path.to_path_buf(),
        name: raw.name,
        bits: raw.bits,
        unary_bits: raw.unary_bits,
        unit_current_ua: raw.unit_current_ua,
        unit,
        unit_sigma_pct: fit.chosen.sigma_pct,
        fit_path,
        switch,
        cascode,
        latch,
        load_unit_width,
        load_finger_width,
        grid,
        block,
        lsb_slot,
        rings,
        sequence_path,
        seed: raw.sequence.seed,
        trials: raw.sequence.trials,
        bus_width,
        strap_width,
        columns: raw.switches.columns,
        binary_columns: raw.switches.binary_columns,
        clock,
    })
    .and_then(|description| check_loads(path, description))
}

/// The unary cells and the binary block must fill a square grid of equal blocks, with the
/// binary block at one of its centre slots.
fn matrix(path: &Path, raw: &Raw) -> Result<(u32, (u32, u32)), Error> {
    let binary_units = 1u32 << (raw.bits - raw.unary_bits);
    if binary_units != BLOCK_UNITS {
        return Err(error(
            path,
            "bits",
            format!(
                "{} binary bits make blocks of {} units, and the matrix is drawn in blocks of {}",
                raw.bits - raw.unary_bits,
                binary_units,
                BLOCK_UNITS
            ),
        ));
    }
    if raw.unary_bits < 2 || raw.unary_bits % 2 != 0 {
        return Err(error(
            path,
            "unary_bits",
            format!(
                "{} unary bits give {} blocks, which can't fill a square grid",
                raw.unary_bits,
                1u64 << raw.unary_bits
            ),
        ));
    }
    let grid = 1u32 << (raw.unary_bits / 2);
    let [column, row] = raw.matrix.lsb_slot;
    let centre = [grid / 2 - 1, grid / 2];
    if !centre.contains(&column) || !centre.contains(&row) {
        return Err(error(
            path,
            "matrix.lsb_slot",
            format!(
                "[{}, {}] is not a centre slot of the {} x {} grid (columns and rows {} and {})",
                column, row, grid, grid, centre[0], centre[1]
            ),
        ));
    }
    Ok((grid, (column, row)))
}

fn rings(path: &Path, names: &[String]) -> Result<Vec<Ring>, Error> {
    let mut rings = Vec::new();
    for name in names {
        let ring = Ring::ALL.into_iter().find(|r| r.name() == name).ok_or_else(|| {
            error(path, "matrix.rings", format!("no ring called {} (dummy_ring, nwell_ring, substrate_ring)", name))
        })?;
        if rings.contains(&ring) {
            return Err(error(path, "matrix.rings", format!("{} is declared twice", name)));
        }
        rings.push(ring);
    }
    rings.sort();
    Ok(rings)
}

/// Every binary load must come out at least one finger of the least width.
fn check_loads(path: &Path, description: Description) -> Result<Description, Error> {
    for weight in description.weights() {
        let Some(load) = description.load(weight) else { continue };
        if load.finger_width < LEAST_WIDTH {
            let total = description.load_unit_width * (description.unary_weight() - weight) as i64;
            return Err(error(
                path,
                "latch.load_unit_w_um",
                format!(
                    "the {}-unit cell's load would be {} um, under one finger of the {} um least width",
                    weight,
                    total as f64 / 1000.0,
                    LEAST_WIDTH as f64 / 1000.0
                ),
            ));
        }
    }
    Ok(description)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/descriptions").join(name)
    }

    fn fails_on(name: &str, key: Option<&str>) -> Error {
        let err = read(&case(name)).expect_err(name);
        assert_eq!(err.key.as_deref(), key, "{}", err);
        assert!(err.to_string().contains(name), "{}", err);
        err
    }

    #[test]
    fn good_description_reads() {
        let description = read(&case("good.toml")).unwrap();
        assert_eq!(description.bits, 10);
        assert_eq!(description.binary_bits(), 4);
        assert_eq!(description.unit, UnitSize { width: 500, length: 3000, devices: 2 });
        assert_eq!(description.latch.keeper_p_length, 500);
    }

    #[test]
    fn weights_scale_the_pair_and_the_load() {
        let mut description = read(&case("good.toml")).unwrap();
        description.load_finger_width = 1600;
        assert_eq!(description.weights(), vec![16, 8, 4, 2, 1]);
        let unary = description.pair(16);
        assert_eq!((unary.switch_width, unary.cascode_width), (6720, 6720));
        assert_eq!(description.pair(1).switch_width, 420);
        assert_eq!(description.load(16), None);
        // 15 missing units of 0.42 um in fingers of 1.6 um or less
        let load = description.load(1).unwrap();
        assert_eq!((load.finger_width, load.fingers, load.length), (1575, 4, 500));
        let load = description.load(8).unwrap();
        assert_eq!((load.finger_width, load.fingers), (1120, 3));
        let eight = read(&case("eight_bits.toml")).unwrap();
        assert_eq!(eight.weights(), vec![16, 8, 4, 2, 1]);
    }

    #[test]
    fn impossible_numbers_name_their_key() {
        fails_on("zero_bits.toml", Some("bits"));
        fails_on("too_many_unary.toml", Some("unary_bits"));
        fails_on("zero_current.toml", Some("unit_current_ua"));
        fails_on("off_grid.toml", Some("switch.unit_w_um"));
        fails_on("short_switch.toml", Some("switch.l_um"));
        fails_on("narrow_latch.toml", Some("latch.inverter_n_w_um"));
        fails_on("narrow_load_finger.toml", Some("latch.load_finger_w_um"));
    }

    #[test]
    fn loads_split_into_the_fewest_fingers() {
        let mut description = read(&case("good.toml")).unwrap();
        description.load_unit_width = 580;
        description.load_finger_width = 1600;
        // 8 x 0.58 = 4.64 um in three fingers of 1.545 um (a 5 nm sliver is lost to the grid),
        // 15 x 0.58 = 8.7 um in six of 1.45 um
        let load = description.load(8).unwrap();
        assert_eq!((load.finger_width, load.fingers), (1545, 3));
        let load = description.load(1).unwrap();
        assert_eq!((load.finger_width, load.fingers), (1450, 6));
    }

    #[test]
    fn weights_with_no_legal_size_fail() {
        let err = fails_on("narrow_switch.toml", Some("switch.unit_w_um"));
        assert!(err.message.contains("1-unit switch would be 0.3 um"), "{}", err);
        fails_on("narrow_cascode.toml", Some("cascode.unit_w_um"));
        let err = fails_on("wide_cascode.toml", Some("cascode.unit_w_um"));
        assert!(err.message.contains("one strip"), "{}", err);
        // 8 missing units of 0.02 um make 0.16 um, short of one finger
        let err = fails_on("tiny_load.toml", Some("latch.load_unit_w_um"));
        assert!(err.message.contains("8-unit cell's load would be 0.16 um"), "{}", err);
    }

    #[test]
    fn unknown_and_missing_keys_fail() {
        let err = fails_on("unknown_key.toml", Some("switch.width_um"));
        assert!(err.message.contains("width_um"), "{}", err);
        let err = fails_on("missing_key.toml", None);
        assert!(err.message.contains("unary_bits"), "{}", err);
        let err = fails_on("unknown_latch_key.toml", Some("latch.stack_width_um"));
        assert!(err.message.contains("stack_width_um"), "{}", err);
        let err = fails_on("missing_latch_key.toml", Some("latch"));
        assert!(err.message.contains("keeper_p_l_um"), "{}", err);
    }

    #[test]
    fn matrices_that_cannot_be_drawn_fail() {
        let err = fails_on("odd_unary.toml", Some("unary_bits"));
        assert!(err.message.contains("32 blocks"), "{}", err);
        let err = fails_on("short_block.toml", Some("bits"));
        assert!(err.message.contains("blocks of 8 units"), "{}", err);
        let err = fails_on("ring_twice.toml", Some("matrix.rings"));
        assert!(err.message.contains("dummy_ring is declared twice"), "{}", err);
        let err = fails_on("unknown_ring.toml", Some("matrix.rings"));
        assert!(err.message.contains("pwell_ring"), "{}", err);
        let err = fails_on("lsb_off_centre.toml", Some("matrix.lsb_slot"));
        assert!(err.message.contains("not a centre slot"), "{}", err);
        fails_on("bad_block.toml", Some("matrix.block"));
        let err = fails_on("unknown_matrix_key.toml", Some("matrix.channels"));
        assert!(err.message.contains("channels"), "{}", err);
    }

    #[test]
    fn rings_come_innermost_first() {
        let description = read(&case("good.toml")).unwrap();
        assert_eq!(description.rings, vec![Ring::Dummy, Ring::Nwell, Ring::Substrate]);
        assert_eq!((description.grid, description.lsb_slot, description.block), (8, (3, 4), (2, 8)));
        assert_eq!(description.unary_cells(), 63);
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/descriptions");
        let rings = rings(&path, &["substrate_ring".to_string(), "dummy_ring".to_string()]).unwrap();
        assert_eq!(rings, vec![Ring::Dummy, Ring::Substrate]);
    }

    #[test]
    fn garbled_and_absent_files_fail() {
        let err = fails_on("garbled.toml", None);
        assert!(err.message.contains("TOML"), "{}", err);
        let err = read(&case("absent.toml")).unwrap_err();
        assert!(err.message.contains("can't read"));
        let err = read(&case("missing_fit.toml")).unwrap_err();
        assert_eq!(err.key.as_deref(), Some("unit.fit"));
    }
}
