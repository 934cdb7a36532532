use crate::description::{SwitchSize, UnitSize};

pub const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub width: i64,
    pub length: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

fn pfet(name: &str, drain: &str, gate: &str, source: &str, body: &str, width: i64, length: i64) -> Device {
    Device {
        name: name.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: body.to_string(),
        model: PFET.to_string(),
        width,
        length,
    }
}

fn ports(names: &str) -> Vec<String> {
    names.split_whitespace().map(str::to_string).collect()
}

/// Series stack from VDDA down to D; the inner nets are N1, N2 and so on.
pub fn unit_source(size: UnitSize) -> Subckt {
    let node = |i: usize| match i {
        0 => "VDDA".to_string(),
        i if i == size.devices => "D".to_string(),
        i => format!("N{}", i),
    };
    let devices = (0..size.devices)
        .map(|i| pfet(&format!("XM{}", i + 1), &node(i + 1), "VBIAS", &node(i), "VDDA", size.width, size.length))
        .collect();
    Subckt {
        name: "unit_source".to_string(),
        ports: ports("VDDA VBIAS D"),
        devices,
    }
}

pub fn switch_pair(size: SwitchSize) -> Subckt {
    let (w, ls, lc) = (size.width, size.switch_length, size.cascode_length);
    Subckt {
        name: "switch_pair".to_string(),
        ports: ports("TAIL S SB VCAS OUTP OUTN"),
        devices: vec![
            pfet("XM1", "XP", "S", "TAIL", "TAIL", w, ls),
            pfet("XM2", "XN", "SB", "TAIL", "TAIL", w, ls),
            pfet("XM3", "OUTP", "VCAS", "XP", "TAIL", w, lc),
            pfet("XM4", "OUTN", "VCAS", "XN", "TAIL", w, lc),
        ],
    }
}
