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
    pub switch: RawSwitch,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawUnit {
    /// result of the unit fit, relative to the description
    pub fit: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawSwitch {
    pub w_um: f64,
    pub switch_l_um: f64,
    pub cascode_l_um: f64,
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

/// Switch pair sizes in nanometres. Switches and cascodes share one diffusion strip, so one width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SwitchSize {
    pub width: i64,
    pub switch_length: i64,
    pub cascode_length: i64,
}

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
    pub switch: SwitchSize,
}

impl Description {
    pub fn binary_bits(&self) -> u32 {
        self.bits - self.unary_bits
    }

    /// Cells that the description builds so far, in build order.
    pub fn cells(&self) -> Vec<&'static str> {
        vec!["unit_source", "switch_pair"]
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
    let switch = SwitchSize {
        width: length(path, "switch.w_um", raw.switch.w_um, 420)?,
        switch_length: length(path, "switch.switch_l_um", raw.switch.switch_l_um, poly_13)?,
        cascode_length: length(path, "switch.cascode_l_um", raw.switch.cascode_l_um, poly_13)?,
    };

    let base = path.parent().unwrap_or(Path::new("."));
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
    })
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
    }

    #[test]
    fn impossible_numbers_name_their_key() {
        fails_on("zero_bits.toml", Some("bits"));
        fails_on("too_many_unary.toml", Some("unary_bits"));
        fails_on("zero_current.toml", Some("unit_current_ua"));
        fails_on("off_grid.toml", Some("switch.w_um"));
        fails_on("short_switch.toml", Some("switch.switch_l_um"));
    }

    #[test]
    fn unknown_and_missing_keys_fail() {
        let err = fails_on("unknown_key.toml", Some("switch.width_um"));
        assert!(err.message.contains("width_um"), "{}", err);
        let err = fails_on("missing_key.toml", None);
        assert!(err.message.contains("unary_bits"), "{}", err);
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
