/// Required sigma(Iu)/Iu, as a fraction, for 3 sigma of INL below 1 LSB:
/// sigma(INL) = sqrt(2^(N-2) - 1) * sigma(Iu)/Iu in LSB.
pub fn required_sigma(bits: u32) -> Result<f64, String> {
    if bits < 3 {
        return Err(format!("{} bits: the INL budget needs at least 3 bits", bits));
    }
    let spread = (2f64.powi(bits as i32 - 2) - 1.0).sqrt();
    Ok(1.0 / (3.0 * spread))
}

/// Three sigma of INL in LSB for a unit sigma given as a fraction.
pub fn inl_3sigma(bits: u32, unit_sigma: f64) -> Result<f64, String> {
    Ok(unit_sigma / required_sigma(bits)?)
}

pub struct Verdict {
    pub required_pct: f64,
    pub unit_pct: f64,
    pub inl_3sigma_lsb: f64,
    pub met: bool,
}

pub fn judge(bits: u32, unit_sigma_pct: f64) -> Result<Verdict, String> {
    if !unit_sigma_pct.is_finite() || unit_sigma_pct <= 0.0 {
        return Err(format!("unit sigma of {} % can't be judged", unit_sigma_pct));
    }
    let required = required_sigma(bits)?;
    let inl = inl_3sigma(bits, unit_sigma_pct / 100.0)?;
    Ok(Verdict {
        required_pct: 100.0 * required,
        unit_pct: unit_sigma_pct,
        inl_3sigma_lsb: inl,
        met: inl < 1.0,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    // hand values: 1 / (3 sqrt(255)) and 1 / (3 sqrt(63))
    #[test]
    fn ten_bits_needs_2_087_percent() {
        let pct = 100.0 * required_sigma(10).unwrap();
        assert!((pct - 2.0874).abs() < 5e-4, "{}", pct);
    }

    #[test]
    fn eight_bits_needs_4_200_percent() {
        let pct = 100.0 * required_sigma(8).unwrap();
        assert!((pct - 4.1996).abs() < 5e-4, "{}", pct);
    }

    #[test]
    fn just_past_the_budget_fails() {
        assert!(judge(10, 2.086).unwrap().met);
        assert!(!judge(10, 2.089).unwrap().met);
        assert!(judge(8, 4.19).unwrap().met);
        assert!(!judge(8, 4.21).unwrap().met);
    }

    #[test]
    fn nonsense_inputs_fail() {
        assert!(required_sigma(2).is_err());
        assert!(judge(10, 0.0).is_err());
        assert!(judge(10, f64::NAN).is_err());
        assert!(judge(10, -1.0).is_err());
    }
}
