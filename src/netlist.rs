use crate::array::sequence::Sequence;
use crate::bias;
use crate::primitives::switch_block::Plan;
use crate::description::{ClockSize, Description, LatchSize, LoadSize, Ring, SwitchSize, UnitSize, BLOCK_UNITS};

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

/// Series stack from VDDA down to D, bodies on VWELL; the inner nets are N1, N2 and so on.
pub fn unit_source(size: UnitSize) -> Subckt {
    let node = |i: usize| match i {
        0 => "VDDA".to_string(),
        i if i == size.devices => "D".to_string(),
        i => format!("N{}", i),
    };
    let devices = (0..size.devices)
        .map(|i| pfet(&format!("XM{}", i + 1), &node(i + 1), "VBIAS", &node(i), "VWELL", size.width, size.length))
        .collect();
    Subckt {
        name: "unit_source".to_string(),
        ports: ports("VDDA VBIAS D VWELL"),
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

/// One clocked cross-coupled latch, devices XM{first} on: OUT follows IN while the clock
/// is high. Each NMOS stack has the clock device at the output and the data device at VSS.
fn latch(size: LatchSize, first: usize, clock: &str, input: [&str; 2], out: [&str; 2], inner: [&str; 2]) -> Vec<Device> {
    let name = |offset: usize| format!("XM{}", first + offset);
    let (l, stack, keeper_n) = (size.length, size.stack_width, size.keeper_n_width);
    let (keeper_p, keeper_l) = (size.keeper_p_width, size.keeper_p_length);
    let [input, input_b] = input;
    let [q, q_b] = out;
    vec![
        nfet(&name(0), q_b, clock, inner[0], stack, l),
        nfet(&name(1), inner[0], input, "VSS", stack, l),
        nfet(&name(2), q, clock, inner[1], stack, l),
        nfet(&name(3), inner[1], input_b, "VSS", stack, l),
        nfet(&name(4), q_b, q, "VSS", keeper_n, l),
        nfet(&name(5), q, q_b, "VSS", keeper_n, l),
        pfet(&name(6), q_b, q, "VDDD", "VDDD", keeper_p, keeper_l),
        pfet(&name(7), q, q_b, "VDDD", "VDDD", keeper_p, keeper_l),
    ]
}

/// Inverters for the complements of D and CLK, a master latch that is open while CLK is
/// low and a slave latch that is open while it is high. S falls when D was high at the
/// rising edge, which steers the cell's current to OUTP.
pub fn latch_driver(size: LatchSize) -> Subckt {
    let (l, inverter_n, inverter_p) = (size.length, size.inverter_n_width, size.inverter_p_width);
    let mut devices = vec![
        nfet("XM1", "DB", "D", "VSS", inverter_n, l),
        pfet("XM2", "DB", "D", "VDDD", "VDDD", inverter_p, l),
        nfet("XM3", "CLKB", "CLK", "VSS", inverter_n, l),
        pfet("XM4", "CLKB", "CLK", "VDDD", "VDDD", inverter_p, l),
    ];
    devices.extend(latch(size, 5, "CLKB", ["D", "DB"], ["QM", "QMB"], ["N1", "N2"]));
    devices.extend(latch(size, 13, "CLK", ["QM", "QMB"], ["SB", "S"], ["N3", "N4"]));
    Subckt {
        name: "latch_driver".to_string(),
        ports: ports("D CLK S SB VDDD VSS"),
        instances: Vec::new(),
        devices,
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

/// Two inverters in series: one finger, then `fingers` fingers of the same widths.
pub fn clock_buffer(size: ClockSize) -> Subckt {
    let (l, wn, wp) = (size.length, size.n_width, size.p_width);
    let mut devices = vec![nfet("XM1", "Y", "A", "VSS", wn, l), pfet("XM2", "Y", "A", "VDDD", "VDDD", wp, l)];
    let mut output = vec![nfet("XM3", "Z", "Y", "VSS", wn, l), pfet("XM4", "Z", "Y", "VDDD", "VDDD", wp, l)];
    for device in &mut output {
        device.multiplier = size.fingers;
    }
    devices.extend(output);
    Subckt {
        name: "clock_buffer".to_string(),
        ports: ports("A Z VDDD VSS"),
        instances: Vec::new(),
        devices,
    }
}

/// The switch block: two root buffers drive the spine CLKT, two buffers in each row its rib
/// CLKR{row}, and every slot its switch cell; dummies have D, TAIL and outputs on VSS.
pub fn switches(description: &Description, plan: &Plan) -> Subckt {
    let mut port_names: Vec<String> = (0..description.unary_cells()).map(|n| format!("TU{}", n)).collect();
    port_names.extend((0..description.binary_bits()).map(|bit| format!("TB{}", bit)));
    port_names.extend((0..description.unary_cells()).map(|n| format!("T{}", n)));
    port_names.extend((0..description.binary_bits()).map(|bit| format!("B{}", bit)));
    port_names.extend(ports("CLK VCAS IOUTP IOUTN VDDD VSS"));

    let mut instances: Vec<Instance> = (0..2).map(|n| instance(&format!("XR{}", n), "CLK CLKT VDDD VSS", "clock_buffer")).collect();
    for row in 0..plan.rows {
        for n in 0..2 {
            instances.push(instance(&format!("XB{}_{}", row, n), &format!("CLKT CLKR{} VDDD VSS", row), "clock_buffer"));
        }
    }
    for slot in &plan.slots {
        let rib = format!("CLKR{}", slot.row);
        let nets = match (slot.kind.tail(), slot.kind.data()) {
            (Some(tail), Some(data)) => format!("{} {} {} VCAS IOUTP IOUTN VDDD VSS", tail, data, rib),
            _ => format!("VSS VSS {} VCAS VSS VSS VDDD VSS", rib),
        };
        let cell = switch_cell_name(slot.kind.weight(description.unary_weight()));
        instances.push(instance(&format!("XS{}_{}", slot.column, slot.row), &nets, &cell));
    }
    instances.extend((1..=2).map(|n| instance(&format!("XD{}", n), "VCAS VSS", "mos_decap")));
    Subckt {
        name: description.switches_name(),
        ports: port_names,
        instances,
        devices: Vec::new(),
    }
}

/// Every terminal of each dummy unit on VWELL, one unit around the matrix.
pub fn dummy_ring(description: &Description) -> Subckt {
    let (across, down) = description.matrix_units();
    let count = 2 * (across + down) + 4;
    Subckt {
        name: Ring::Dummy.name().to_string(),
        ports: ports("VWELL"),
        instances: (0..count).map(|i| instance(&format!("XD{}", i), "VWELL VWELL VWELL VWELL", "unit_source")).collect(),
        devices: Vec::new(),
    }
}

/// A tap ring: one net and no device.
pub fn tap_ring(ring: Ring) -> Subckt {
    let port = if ring == Ring::Substrate { "VSS" } else { "VWELL" };
    Subckt {
        name: ring.name().to_string(),
        ports: ports(port),
        instances: Vec::new(),
        devices: Vec::new(),
    }
}

/// The source matrix: each unary cell's units in sequence order, the binary cells, the
/// spare unit with its drain on VDDA, and the dummy ring. The well ties join VDDA at its pin,
/// so every VWELL is VDDA here. The tap rings carry no device.
pub fn sources(description: &Description, sequence: &Sequence) -> Subckt {
    let units = BLOCK_UNITS;
    let binary: Vec<u32> = (0..description.binary_bits()).rev().collect();
    let mut port_names = vec!["VDDA".to_string(), "VBIAS".to_string(), "VSS".to_string()];
    port_names.extend((0..sequence.unary.len()).map(|k| format!("TU{}", k)));
    port_names.extend((0..description.binary_bits()).map(|bit| format!("TB{}", bit)));

    let mut instances = Vec::new();
    for (k, _) in sequence.unary.iter().enumerate() {
        for u in 0..units {
            instances.push(instance(&format!("XT{}_{}", k, u), &format!("VDDA VBIAS TU{} VDDA", k), "unit_source"));
        }
    }
    for bit in binary {
        for u in 0..(1u32 << bit) {
            instances.push(instance(&format!("XB{}_{}", bit, u), &format!("VDDA VBIAS TB{} VDDA", bit), "unit_source"));
        }
    }
    instances.push(instance("XSPARE", "VDDA VBIAS VDDA VDDA", "unit_source"));
    if description.rings.contains(&Ring::Dummy) {
        instances.push(instance("XRING", "VDDA", Ring::Dummy.name()));
    }
    Subckt {
        name: description.sources_name(),
        ports: port_names,
        instances,
        devices: Vec::new(),
    }
}

fn part(part: &bias::Part) -> Device {
    let model = match part.kind {
        bias::Kind::Nmos => NFET,
        bias::Kind::Pmos => PFET,
    };
    let mut device = mos(model, part.name, [part.drain, part.gate, part.source, part.body], part.width, part.length);
    device.multiplier = part.fingers;
    device
}

/// Equal PMOS fingers with the gate on TOP and the rest on BOTTOM, the n-well included.
pub fn mos_decap() -> Subckt {
    let mut capacitor = pfet("XC1", "BOTTOM", "TOP", "BOTTOM", "BOTTOM", bias::DECAP_WIDTH, bias::DECAP_LENGTH);
    capacitor.multiplier = bias::DECAP_FINGERS;
    Subckt {
        name: "mos_decap".to_string(),
        ports: ports("TOP BOTTOM"),
        instances: Vec::new(),
        devices: vec![capacitor],
    }
}

/// A row of replica units with a dummy at each end, and the replica's switch pair: its
/// switch on `switch`, the other side off, both outputs on VBIAS. The row's well ties join
/// VDDA where the mirror's supply enters.
fn replica_row(description: &Description, gate: &str, switch: &str) -> Vec<Instance> {
    let units = bias::replica_units(description);
    let mut row = vec![instance("XU0", "VDDA VDDA VDDA VDDA", "unit_source")];
    row.extend((1..=units).map(|u| instance(&format!("XU{}", u), &format!("VDDA {} T VDDA", gate), "unit_source")));
    row.push(instance(&format!("XU{}", units + 1), "VDDA VDDA VDDA VDDA", "unit_source"));
    row.push(instance("XP", &format!("T {} VDDA VCAS VBIAS VBIAS", switch), &bias::replica_pair(description)));
    row
}

/// IREF into the NMOS diode, and the replica of the array's cell that its mirror leg
/// pulls down to VBIAS.
pub fn diode_mirror(description: &Description) -> Subckt {
    Subckt {
        name: "diode_mirror".to_string(),
        ports: ports("IREF VBIAS VCAS VDDA VSS"),
        instances: replica_row(description, "VBIAS", "VSS"),
        devices: bias::DIODE_MIRROR.iter().map(part).collect(),
    }
}

/// One row of the start-up aid: the replica on GA, switched by AIDB, a leg on GN, and the
/// PMOS on AIDD that holds the replica's tail at VDDA after the window.
pub fn aid_mirror(description: &Description) -> Subckt {
    Subckt {
        name: "aid_mirror".to_string(),
        ports: ports("GA GN AID AIDB AIDD VBIAS VCAS VDDA VSS"),
        instances: replica_row(description, "GA", "AIDB"),
        devices: bias::AID_MIRROR.iter().map(part).collect(),
    }
}

/// The mirror, the aid rows, the VCAS branch, power-down, the aid window and the decaps.
pub fn bias_tile() -> Subckt {
    let mut instances = vec![instance("XM", "IREF VBIAS VCAS VDDA VSS", "diode_mirror")];
    for row in 1..=bias::AID_ROWS {
        instances.push(instance(&format!("XA{}", row), "GA GN AID AIDB AIDD VBIAS VCAS VDDA VSS", "aid_mirror"));
    }
    for (prefix, count, nets) in [
        ("XDB", bias::VBIAS_DECAPS, "VBIAS VDDA"),
        ("XDC", bias::VCAS_DECAPS, "VCAS VSS"),
        ("XDT", bias::TIMER_DECAPS, "TM VSS"),
    ] {
        instances.extend((1..=count).map(|k| instance(&format!("{}{}", prefix, k), nets, "mos_decap")));
    }
    Subckt {
        name: "bias_tile".to_string(),
        ports: ports("IREF PD VBIAS VCAS VDDA VSS"),
        instances,
        devices: bias::TILE.iter().map(part).collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::read;
    use std::path::Path;

    fn description(name: &str) -> Description {
        read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/descriptions").join(name)).unwrap()
    }

    fn raster(description: &Description) -> Sequence {
        let grid = description.grid;
        let unary = (0..grid)
            .flat_map(|row| (0..grid).map(move |column| (column, row)))
            .filter(|slot| *slot != description.lsb_slot)
            .collect();
        Sequence {
            grid,
            binary: description.lsb_slot,
            unary,
        }
    }

    fn drains(subckt: &Subckt, net: &str) -> usize {
        subckt.instances.iter().filter(|i| i.cell == "unit_source" && i.nets[2] == net).count()
    }

    #[test]
    fn every_cell_gets_its_weight_in_units() {
        let description = description("good.toml");
        let sources = sources(&description, &raster(&description));
        assert_eq!(sources.ports.len(), 3 + 63 + 4);
        assert_eq!(&sources.ports[..4], &["VDDA", "VBIAS", "VSS", "TU0"]);
        assert_eq!(sources.ports.last().unwrap(), "TB3");
        for k in [0, 31, 62] {
            assert_eq!(drains(&sources, &format!("TU{}", k)), 16);
        }
        for bit in 0..4 {
            assert_eq!(drains(&sources, &format!("TB{}", bit)), 1 << bit);
        }
        assert_eq!(drains(&sources, "VDDA"), 1);
        let units = sources.instances.iter().filter(|i| i.cell == "unit_source").count();
        assert_eq!(units, 1024);
        assert_eq!(sources.instances.iter().filter(|i| i.cell == "dummy_ring").count(), 1);
        assert!(sources.instances.iter().filter(|i| i.cell == "unit_source").all(|i| i.nets[3] == "VDDA"));
        assert!(!sources.ports.iter().any(|p| p == "VWELL"));
    }

    #[test]
    fn dummy_ring_counts_one_unit_around_the_matrix() {
        let ten = description("good.toml");
        // 16 units across and 64 down in blocks of 2 x 8
        assert_eq!(dummy_ring(&ten).instances.len(), 2 * (16 + 64) + 4);
        let eight = description("eight_bits.toml");
        assert_eq!(eight.matrix_units(), (8, 32));
        assert_eq!(dummy_ring(&eight).instances.len(), 2 * (8 + 32) + 4);
        assert_eq!(sources(&eight, &raster(&eight)).ports.len(), 3 + 15 + 4);
    }
}
