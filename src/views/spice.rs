use crate::netlist::{Device, Instance, Subckt};

fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn device_line(device: &Device) -> String {
    format!(
        "{} {} {} {} {} {} W={} L={} nf=1 m={}",
        device.name,
        device.drain,
        device.gate,
        device.source,
        device.body,
        device.model,
        um(device.width),
        um(device.length),
        device.multiplier
    )
}

pub fn instance_line(instance: &Instance) -> String {
    format!("{} {} {}", instance.name, instance.nets.join(" "), instance.cell)
}

/// Instance lines first, then device lines, as the netlister writes them.
pub fn body_lines(subckt: &Subckt) -> Vec<String> {
    let instances = subckt.instances.iter().map(instance_line);
    instances.chain(subckt.devices.iter().map(device_line)).collect()
}

pub fn text(subckt: &Subckt, source: &str) -> String {
    let mut out = format!("* {} written by codtile from {}; do not edit\n\n", subckt.name, source);
    out += &format!(".subckt {} {}\n", subckt.name, subckt.ports.join(" "));
    for line in body_lines(subckt) {
        out += &line;
        out.push('\n');
    }
    out += ".ends\n";
    out
}

/// Instance and device lines of the first subcircuit in a SPICE file, continuation lines joined.
pub fn device_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
            }
        } else {
            lines.push(line.to_string());
        }
    }
    lines
        .into_iter()
        .skip_while(|l| !l.to_lowercase().starts_with(".subckt"))
        .skip(1)
        .take_while(|l| !l.to_lowercase().starts_with(".ends"))
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::UnitSize;
    use crate::netlist::unit_source;

    #[test]
    fn stack_nets_chain_from_supply_to_drain() {
        let text = text(&unit_source(UnitSize { width: 500, length: 2250, devices: 3 }), "probe.toml");
        let lines = device_lines(&text);
        assert_eq!(lines.len(), 3);
        assert!(lines[0].starts_with("XM1 N1 VBIAS VDDA VWELL"));
        assert!(lines[1].starts_with("XM2 N2 VBIAS N1 VWELL"));
        assert!(lines[2].starts_with("XM3 D VBIAS N2 VWELL"));
        assert!(lines[0].contains("W=0.5 L=2.25 "));
    }
}
