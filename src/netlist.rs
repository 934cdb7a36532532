use crate::description::{LatchSize, LoadSize, SwitchSize, UnitSize};

pub const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";
pub const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";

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
    pub multiplier: usize,
}

/// A subcircuit of another cell, with its nets in that cell's port order.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
}

fn mos(model: &str, name: &str, nets: [&str; 4], width: i64, length: i64) -> Device {
    let [drain, gate, source, body] = nets.map(str::to_string);
    Device {
        name: name.to_string(),
        drain,
        gate,
        source,
        body,
        model: model.to_string(),
        width,
        length,
        multiplier: 1,
    }
}

fn pfet(name: &str, drain: &str, gate: &str, source: &str, body: &str, width: i64, length: i64) -> Device {
    mos(PFET, name, [drain, gate, source, body], width, length)
}

fn nfet(name: &str, drain: &str, gate: &str, source: &str, width: i64, length: i64) -> Device {
    mos(NFET, name, [drain, gate, source, "VSS"], width, length)
}

fn ports(names: &str) -> Vec<String> {
    names.split_whitespace().map(str::to_string).collect()
}

fn instance(name: &str, nets: &str, cell: &str) -> Instance {
    Instance {
        name: name.to_string(),
        nets: ports(nets),
        cell: cell.to_string(),
    }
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
        instances: Vec::new(),
        devices,
    }
}

pub fn switch_pair_name(weight: u32) -> String {
    format!("switch_pair_{}", weight)
}

pub fn switch_cell_name(weight: u32) -> String {
    format!("switch_cell_{}", weight)
}

pub fn switch_pair(size: SwitchSize) -> Subckt {
    let (ws, ls, wc, lc) = (size.switch_width, size.switch_length, size.cascode_width, size.cascode_length);
    Subckt {
        name: switch_pair_name(size.weight),
        ports: ports("TAIL S SB VCAS OUTP OUTN"),
        instances: Vec::new(),
        devices: vec![
            pfet("XM1", "XP", "S", "TAIL", "TAIL", ws, ls),
            pfet("XM2", "XN", "SB", "TAIL", "TAIL", ws, ls),
            pfet("XM3", "OUTP", "VCAS", "XP", "TAIL", wc, lc),
            pfet("XM4", "OUTN", "VCAS", "XN", "TAIL", wc, lc),
        ],
    }
}

/// Inverters for the complements of D and CLK, a master latch that is open while CLK is
/// low and a slave latch that is open while it is high. S falls when D was high at the
/// rising edge, which steers the cell's current to OUTP.
pub fn latch_driver(size: LatchSize) -> Subckt {
    let l = size.length;
    let (stack, keeper_n) = (size.stack_width, size.keeper_n_width);
    let (keeper_p, keeper_l) = (size.keeper_p_width, size.keeper_p_length);
    let (inverter_n, inverter_p) = (size.inverter_n_width, size.inverter_p_width);
    Subckt {
        name: "latch_driver".to_string(),
        ports: ports("D CLK S SB VDDD VSS"),
        instances: Vec::new(),
        devices: vec![
            nfet("XM1", "DB", "D", "VSS", inverter_n, l),
            pfet("XM2", "DB", "D", "VDDD", "VDDD", inverter_p, l),
            nfet("XM3", "CLKB", "CLK", "VSS", inverter_n, l),
            pfet("XM4", "CLKB", "CLK", "VDDD", "VDDD", inverter_p, l),
            nfet("XM5", "QMB", "CLKB", "N1", stack, l),
            nfet("XM6", "N1", "D", "VSS", stack, l),
            nfet("XM7", "QM", "CLKB", "N2", stack, l),
            nfet("XM8", "N2", "DB", "VSS", stack, l),
            nfet("XM9", "QMB", "QM", "VSS", keeper_n, l),
            nfet("XM10", "QM", "QMB", "VSS", keeper_n, l),
            pfet("XM11", "QMB", "QM", "VDDD", "VDDD", keeper_p, keeper_l),
            pfet("XM12", "QM", "QMB", "VDDD", "VDDD", keeper_p, keeper_l),
            nfet("XM13", "S", "CLK", "N3", stack, l),
            nfet("XM14", "N3", "QM", "VSS", stack, l),
            nfet("XM15", "SB", "CLK", "N4", stack, l),
            nfet("XM16", "N4", "QMB", "VSS", stack, l),
            nfet("XM17", "S", "SB", "VSS", keeper_n, l),
            nfet("XM18", "SB", "S", "VSS", keeper_n, l),
            pfet("XM19", "S", "SB", "VDDD", "VDDD", keeper_p, keeper_l),
            pfet("XM20", "SB", "S", "VDDD", "VDDD", keeper_p, keeper_l),
        ],
    }
}

/// The latch driver and the switch pair of one weight. A binary cell also carries a PMOS
/// capacitor on each latch output, so that its latch sees about the unary cell's load.
pub fn switch_cell(size: SwitchSize, load: Option<LoadSize>) -> Subckt {
    let mut devices = Vec::new();
    if let Some(load) = load {
        for (name, gate) in [("XC1", "S"), ("XC2", "SB")] {
            let mut capacitor = pfet(name, "VDDD", gate, "VDDD", "VDDD", load.finger_width, load.length);
            capacitor.multiplier = load.fingers;
            devices.push(capacitor);
        }
    }
    Subckt {
        name: switch_cell_name(size.weight),
        ports: ports("TAIL D CLK VCAS OUTP OUTN VDDD VSS"),
        instances: vec![
            instance("X1", "D CLK S SB VDDD VSS", "latch_driver"),
            instance("X2", "TAIL S SB VCAS OUTP OUTN", &switch_pair_name(size.weight)),
        ],
        devices,
    }
}
