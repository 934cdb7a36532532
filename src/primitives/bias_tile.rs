use super::device;
use super::mos::{Piece, Polarity};
use super::router::{self, Channel, Row, Terminal};
use crate::bias::{self, Kind, Part};
use crate::geometry::{Cell, Rect};
use crate::netlist::{self, Instance};
use crate::tech::*;
use std::collections::HashMap;
use std::rc::Rc;

/// Devices of the tile that are drawn in series on one strip, source end first.
pub const STACKS: &[&[&str]] = &[&["XE", "XS1", "XS2", "XS3", "XS4"], &["XT1", "XT2"]];

/// Nets that leave the tile between two VSS tracks.
pub const SHIELDED: [&str; 2] = ["VBIAS", "VCAS"];

/// Space around a cell drawn elsewhere, which may bring its n-well or diffusion up to its
/// outline: nwell.8 between two such wells.
const BLOCK_GAP: i64 = NWELL_8.value;

/// Space between the cells of two rows, for nwell.8 between wells on their outlines.
const ROW_GAP: i64 = NWELL_8.value;

/// Space from the last spine to the rows.
const SPINE_GAP: i64 = 1000;

/// Space from the tile's left edge to the first spine, and from the rows to the right edge.
const EDGE: i64 = 500;

/// Length of a port pin along its track from the left edge.
const PORT_LENGTH: i64 = 2000;

/// Steps of the width search.
const WIDTH_STEP: i64 = 1000;

/// A cell that another generator draws, with its ports in schematic order.
#[derive(Clone, Debug)]
pub struct Block {
    pub cell: Rc<Cell>,
    pub ports: Vec<String>,
}

/// A cell to place and the tile net of each of its pins.
struct Item {
    cell: Rc<Cell>,
    nets: HashMap<String, String>,
    block: bool,
}

impl Item {
    /// Everything that the cell draws, its outline included.
    fn extent(&self) -> Rect {
        let drawn = self.cell.flatten().bbox().unwrap_or(Rect::new(0, 0, 0, 0));
        self.cell.outline.map_or(drawn, |o| o.union(&drawn))
    }
}

fn part(name: &str) -> &'static Part {
    bias::TILE.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no device {} in the tile", name))
}

fn polarity(kind: Kind) -> Polarity {
    match kind {
        Kind::Nmos => Polarity::Nmos,
        Kind::Pmos => Polarity::Pmos,
    }
}

/// One device, or one series stack, as a strip cell and the nets of its pins. Cells of the
/// same size are shared.
fn device_item(names: &[&str], cache: &mut HashMap<String, Rc<Cell>>) -> Item {
    let parts: Vec<&Part> = names.iter().map(|n| part(n)).collect();
    let first = parts[0];
    for pair in parts.windows(2) {
        assert_eq!(pair[0].drain, pair[1].source, "{} and {} are not in series", pair[0].name, pair[1].name);
        assert!(pair[0].kind == pair[1].kind && pair[0].width == pair[1].width && pair[0].body == pair[1].body);
        assert_eq!(pair[1].fingers, 1);
    }
    let kind = match first.kind {
        Kind::Nmos => "nfet",
        Kind::Pmos => "pfet",
    };
    let mut nets: HashMap<String, String> = HashMap::new();
    nets.insert("S".to_string(), first.source.to_string());
    nets.insert("D".to_string(), parts.last().unwrap().drain.to_string());
    nets.insert("B".to_string(), first.body.to_string());

    let (name, pieces) = if parts.len() == 1 {
        nets.insert("G".to_string(), first.gate.to_string());
        let mut name = format!("bias_{}_w{}_l{}", kind, first.width, first.length);
        if first.fingers > 1 {
            name += &format!("_f{}", first.fingers);
        }
        (name, device::fingers(first.length, first.fingers))
    } else {
        // one gate pin for each run of gates on one net
        const GATES: [&str; 4] = ["G1", "G2", "G3", "G4"];
        let mut pieces = vec![Piece::Contact("S")];
        let mut run = 0;
        for (i, part) in parts.iter().enumerate() {
            if i > 0 {
                pieces.push(Piece::Joint);
                if part.gate != parts[i - 1].gate {
                    run += 1;
                }
            }
            nets.insert(GATES[run].to_string(), part.gate.to_string());
            pieces.push(Piece::Gate(GATES[run], part.length));
        }
        pieces.push(Piece::Contact("D"));
        (format!("bias_{}_stack_{}", kind, first.name.to_lowercase()), pieces)
    };
    let cell = cache
        .entry(name.clone())
        .or_insert_with(|| Rc::new(device::draw(&name, polarity(first.kind), first.width, &pieces)))
        .clone();
    Item { cell, nets, block: false }
}

/// Every device of bias::TILE, the stacks where their first device stands.
fn devices() -> Vec<Item> {
    let mut cache = HashMap::new();
    let mut items = Vec::new();
    for part in bias::TILE {
        match STACKS.iter().find(|stack| stack.contains(&part.name)) {
            Some(stack) if stack[0] == part.name => items.push(device_item(stack, &mut cache)),
            Some(_) => {}
            None => items.push(device_item(&[part.name], &mut cache)),
        }
    }
    items
}

fn block_item(instance: &Instance, blocks: &HashMap<String, Block>) -> Result<Item, String> {
    let block = blocks
        .get(&instance.cell)
        .ok_or_else(|| format!("bias_tile: no layout of {} for {}", instance.cell, instance.name))?;
    if block.ports.len() != instance.nets.len() {
        return Err(format!("bias_tile: {} has {} ports, {} gives {}", instance.cell, block.ports.len(), instance.name, instance.nets.len()));
    }
    let nets = block.ports.iter().cloned().zip(instance.nets.iter().cloned()).collect();
    Ok(Item {
        cell: Rc::clone(&block.cell),
        nets,
        block: true,
    })
}

/// The cells of the tile in placing order: the mirrors, the devices, then the capacitors.
fn items(blocks: &HashMap<String, Block>, instances: &[Instance]) -> Result<Vec<Item>, String> {
    let mut items = Vec::new();
    for instance in instances.iter().filter(|i| i.cell != DECAP) {
        items.push(block_item(instance, blocks)?);
    }
    items.extend(devices());
    let decaps: Vec<&Instance> = instances.iter().filter(|i| i.cell == DECAP).collect();
    let mut k = 0;
    while k < decaps.len() {
        let item = block_item(decaps[k], blocks)?;
        if k + 1 < decaps.len() && decaps[k + 1].nets == decaps[k].nets {
            items.push(pair(item));
            k += 2;
        } else {
            items.push(item);
            k += 1;
        }
    }
    Ok(items)
}

const DECAP: &str = "mos_decap";
const DECAP_PAIR: &str = "bias_decap_pair";

/// Two capacitors on the same nets, one on the other. The cell is drawn to abut so, and
/// the two n-wells, on one net, merge.
fn pair(decap: Item) -> Item {
    let outline = decap.cell.outline.expect("mos_decap without an outline");
    let mut cell = Cell::new(DECAP_PAIR);
    for dy in [0, outline.height()] {
        cell.instance(&decap.cell, 0, dy);
        for pin in &decap.cell.pins {
            cell.pin(&pin.name, pin.layer, pin.rect.shift(0, dy));
        }
    }
    cell.outline = Some(Rect::new(outline.x0, outline.y0, outline.x1, outline.y1 + outline.height()));
    Item {
        cell: Rc::new(cell),
        ..decap
    }
}

fn is_decap(item: &Item) -> bool {
    item.cell.name == DECAP || item.cell.name == DECAP_PAIR
}

/// Placing orders to try. Rows of capacitors between the mirrors are free of met2, so a
/// mirror's channel can lie over the row above it; the devices go first or last.
fn orders(items: &[Item]) -> Vec<Vec<usize>> {
    let pick = |test: &dyn Fn(&Item) -> bool| -> Vec<usize> { (0..items.len()).filter(|&i| test(&items[i])).collect() };
    let mirrors = pick(&|i| i.block && !is_decap(i));
    let devices = pick(&|i| !i.block);
    let decaps = pick(&is_decap);

    // each mirror followed by `share` capacitor cells
    let between = |share: usize| {
        let mut order = Vec::new();
        let mut rest = decaps.iter();
        for &mirror in &mirrors {
            order.push(mirror);
            order.extend(rest.by_ref().take(share));
        }
        order.extend(rest);
        order
    };
    let join = |parts: &[&[usize]]| parts.concat();
    let mut orders = Vec::new();
    for share in 1..=3 {
        let order = between(share);
        orders.push(join(&[&order, &devices]));
        orders.push(join(&[&devices, &order]));
    }
    orders.push(join(&[&mirrors, &devices, &decaps]));
    orders.push(join(&[&decaps, &devices, &mirrors]));
    orders
}

/// Items in rows no wider than `width`, in the given order, each row's cells from x = 0
/// with their gaps; returns each row's items and left edges.
fn shelves(items: &[Item], extents: &[Rect], order: &[usize], width: i64) -> Vec<Vec<(usize, i64)>> {
    let mut rows: Vec<Vec<(usize, i64)>> = vec![Vec::new()];
    let mut x = 0;
    for &i in order {
        let row = rows.last_mut().unwrap();
        let gap = match row.last() {
            Some(&(previous, _)) if items[i].block || items[previous].block => BLOCK_GAP,
            _ => 0,
        };
        if !row.is_empty() && x + gap + extents[i].width() > width {
            rows.push(vec![(i, 0)]);
            x = extents[i].width();
            continue;
        }
        let left = if row.is_empty() { 0 } else { x + gap };
        row.push((i, left));
        x = left + extents[i].width();
    }
    rows
}

/// Rows, their channels and where both go. The top channel carries the ports. Channels
/// may lie over the cells of rows without met2, whose stripes then run down as well as
/// up; a row with met2 has its channel above it.
struct Plan {
    rows: Vec<Vec<(usize, i64)>>,
    channels: Vec<Channel>,
    /// bottom of each row and start of its channel
    levels: Vec<(i64, i64)>,
    spines: Vec<router::Spine>,
    /// left edge of the rows
    x0: i64,
    width: i64,
    height: i64,
}

/// The devices put first-fit at the ends of the rows of `order` where there is room,
/// the rest in rows of their own at the top.
fn filled(items: &[Item], extents: &[Rect], order: &[usize], devices: &[usize], width: i64) -> Vec<Vec<(usize, i64)>> {
    let mut rows = shelves(items, extents, order, width);
    let mut left_over = Vec::new();
    for &i in devices {
        let room = rows.iter_mut().find(|row| {
            let &(last, x) = row.last().unwrap();
            let gap = if items[last].block { BLOCK_GAP } else { 0 };
            x + extents[last].width() + gap + extents[i].width() <= width
        });
        match room {
            Some(row) => {
                let &(last, x) = row.last().unwrap();
                let gap = if items[last].block { BLOCK_GAP } else { 0 };
                row.push((i, x + extents[last].width() + gap));
            }
            None => left_over.push(i),
        }
    }
    if !left_over.is_empty() {
        rows.extend(shelves(items, extents, &left_over, width));
    }
    rows
}

fn plan(items: &[Item], extents: &[Rect], metal: &[bool], rows: Vec<Vec<(usize, i64)>>, ports: &[&str]) -> Result<Plan, String> {
    let last = rows.len() - 1;
    let mut channels = Vec::new();
    for (k, row) in rows.iter().enumerate() {
        let mut nets = Vec::new();
        for &(i, _) in row {
            for pin in &items[i].cell.pins {
                let net = items[i].nets.get(&pin.name).ok_or_else(|| format!("bias_tile: pin {} of {} has no net", pin.name, items[i].cell.name))?;
                nets.push(net.clone());
            }
        }
        channels.push(if k == last { Channel::with_ports(&nets, ports, &SHIELDED, "VSS") } else { Channel::new(&nets) });
    }
    let refs: Vec<&Channel> = channels.iter().collect();
    let (spines, spine_end) = router::spines(&refs, EDGE);
    let x0 = spine_end + SPINE_GAP;

    // a channel goes as low as its pins allow, above every channel below it; a row with
    // met2 starts above every channel below it too
    let mut levels = Vec::new();
    let mut floor = 0;
    let mut top = -ROW_GAP;
    let mut widest = 0;
    for (row, channel) in rows.iter().zip(&channels) {
        let walled = row.iter().any(|&(i, _)| metal[i]);
        let y = if walled { (top + ROW_GAP).max(floor) } else { top + ROW_GAP };
        top = y + row.iter().map(|&(i, _)| extents[i].height()).max().unwrap_or(0);
        let base = floor.max(if walled { top } else { y });
        floor = base + channel.height();
        levels.push((y, base));
        widest = widest.max(row.last().map_or(0, |&(i, x)| x + extents[i].width()));
    }
    Ok(Plan {
        rows,
        channels,
        levels,
        spines,
        x0,
        width: x0 + widest + EDGE,
        height: top.max(floor),
    })
}

/// Draws the tile from its blocks; `instances` are the block instances to place.
pub fn draw_with(blocks: &HashMap<String, Block>, instances: &[Instance]) -> Result<Cell, String> {
    let subckt = netlist::bias_tile();
    let ports: Vec<&str> = subckt.ports.iter().map(String::as_str).collect();
    let items = items(blocks, instances)?;
    let extents: Vec<Rect> = items.iter().map(Item::extent).collect();
    let metal: Vec<bool> = items.iter().map(|i| i.cell.flatten().shapes_on(MET2).next().is_some()).collect();

    // arrangements over the orders and row widths, least area first; the first that routes
    // is drawn
    let least = extents.iter().map(Rect::width).max().ok_or("bias_tile: nothing to place")?;
    let total: i64 = extents.iter().map(Rect::width).sum::<i64>() + items.len() as i64 * BLOCK_GAP;
    let devices: Vec<usize> = (0..items.len()).filter(|&i| !items[i].block).collect();
    let mut plans = Vec::new();
    for order in orders(&items) {
        let mut width = least;
        while width <= total {
            plans.push(plan(&items, &extents, &metal, shelves(&items, &extents, &order, width), &ports)?);
            let blocks: Vec<usize> = order.iter().copied().filter(|&i| items[i].block).collect();
            plans.push(plan(&items, &extents, &metal, filled(&items, &extents, &blocks, &devices, width), &ports)?);
            width += WIDTH_STEP;
        }
    }
    plans.sort_by_key(|p| (p.width * p.height, p.height));
    let mut first_error = None;
    for plan in &plans {
        match place(&items, &extents, plan, &ports) {
            Ok(tile) => return Ok(tile),
            Err(e) => {
                first_error.get_or_insert(e);
            }
        }
    }
    Err(first_error.unwrap_or_else(|| "bias_tile: nothing to place".to_string()))
}

/// Places and routes one arrangement.
fn place(items: &[Item], extents: &[Rect], plan: &Plan, ports: &[&str]) -> Result<Cell, String> {
    let mut tile = Cell::new("bias_tile");
    let mut route_rows = Vec::new();
    for ((row, channel), &(y, base)) in plan.rows.iter().zip(&plan.channels).zip(&plan.levels) {
        let mut terminals = Vec::new();
        let mut obstacles = Vec::new();
        for &(i, left) in row {
            let item = &items[i];
            let (dx, dy) = (plan.x0 + left - extents[i].x0, y - extents[i].y0);
            tile.instance(&item.cell, dx, dy);
            for pin in &item.cell.pins {
                terminals.push(Terminal {
                    net: item.nets[&pin.name].clone(),
                    layer: pin.layer,
                    rect: pin.rect.shift(dx, dy),
                });
            }
            obstacles.extend(item.cell.flatten().shapes_on(MET2).map(|r| r.shift(dx, dy)));
        }
        route_rows.push(Row {
            terminals,
            obstacles,
            base,
            channel: channel.clone(),
        });
    }
    let right = plan.width - EDGE;
    let routing = router::route(&mut tile, &route_rows, &plan.spines, 0, right)?;

    // ports at the left end of the top channel's tracks
    let last = route_rows.len() - 1;
    for port in ports {
        let (_, _, track) = routing
            .tracks
            .iter()
            .find(|(row, net, t)| *row == last && net == port && t.x0 == 0)
            .ok_or_else(|| format!("bias_tile: no edge track for port {}", port))?;
        let pin = Rect::new(0, track.y0, PORT_LENGTH, track.y1);
        tile.pin(port, MET3, pin);
    }

    let outline = Rect::new(0, 0, plan.width, plan.height);
    tile.add(HVI, outline);
    tile.add(BOUNDARY, outline);
    tile.outline = Some(outline);
    share(&mut tile)?;
    Ok(tile)
}

/// Draws the tile with every block instance of its schematic.
pub fn draw(blocks: &HashMap<String, Block>) -> Result<Cell, String> {
    let instances: Vec<Instance> = netlist::bias_tile().instances;
    draw_with(blocks, &instances)
}

/// Makes every cell of one name below `cell` one shared cell, as GDS wants; blocks drawn
/// apart may each hold their own copy of a common cell, which must then be equal.
fn share(cell: &mut Cell) -> Result<(), String> {
    let mut known: HashMap<String, Rc<Cell>> = HashMap::new();
    shared(cell, &mut known)
}

fn shared(cell: &mut Cell, known: &mut HashMap<String, Rc<Cell>>) -> Result<(), String> {
    for reference in &mut cell.references {
        let name = reference.cell.name.clone();
        if let Some(found) = known.get(&name) {
            if !Rc::ptr_eq(found, &reference.cell) {
                if !same(found, &reference.cell) {
                    return Err(format!("two different cells called {}", name));
                }
                reference.cell = Rc::clone(found);
            }
            continue;
        }
        let mut inner = (*reference.cell).clone();
        shared(&mut inner, known)?;
        let inner = Rc::new(inner);
        known.insert(name, Rc::clone(&inner));
        reference.cell = inner;
    }
    Ok(())
}

fn same(a: &Cell, b: &Cell) -> bool {
    a.shapes == b.shapes
        && a.pins == b.pins
        && a.outline == b.outline
        && a.references.len() == b.references.len()
        && a.references.iter().zip(&b.references).all(|(x, y)| x.dx == y.dx && x.dy == y.dy && same(&x.cell, &y.cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A box with a met1 rail for each port across its top, as the cells drawn elsewhere
    /// may have, and met2 that stripes must avoid between the rails' via columns.
    fn stand_in(name: &str, ports: &[&str], width: i64) -> Block {
        let mut cell = Cell::new(name);
        let mut y = 500;
        for port in ports {
            let rail = Rect::new(0, y, width, y + 290);
            cell.add(MET1, rail);
            cell.pin(port, MET1, rail);
            y += 600;
        }
        cell.add(MET2, Rect::new(width / 2 - 140, 0, width / 2 + 140, 300));
        let outline = Rect::new(0, 0, width, y + 200);
        cell.add(NWELL, outline);
        cell.outline = Some(outline);
        Block {
            cell: Rc::new(cell),
            ports: ports.iter().map(|p| p.to_string()).collect(),
        }
    }

    fn stand_ins() -> HashMap<String, Block> {
        let mut blocks = HashMap::new();
        blocks.insert("diode_mirror".to_string(), stand_in("diode_mirror", &["IREF", "VBIAS", "VCAS", "VDDA", "VSS"], 90000));
        blocks.insert("aid_mirror".to_string(), stand_in("aid_mirror", &["GA", "GN", "AID", "AIDB", "AIDD", "VBIAS", "VCAS", "VDDA", "VSS"], 90000));
        blocks.insert("mos_decap".to_string(), stand_in("mos_decap", &["TOP", "BOTTOM"], 40000));
        blocks
    }

    #[test]
    fn every_device_of_the_table_is_drawn_once() {
        let items = devices();
        let mut count = 0;
        for item in &items {
            let strips = item.cell.shapes_on(POLY).filter(|p| p.height() > 400).count();
            count += strips;
            for pin in &item.cell.pins {
                assert!(item.nets.contains_key(&pin.name), "{} of {}", pin.name, item.cell.name);
            }
        }
        let fingers: usize = bias::TILE.iter().map(|p| p.fingers).sum();
        assert_eq!(count, fingers);
        let stack = items.iter().find(|i| i.cell.name == "bias_pfet_stack_xe").unwrap();
        assert_eq!(stack.nets["G1"], "PD");
        assert_eq!(stack.nets["G2"], "VCAS");
        assert_eq!(stack.nets["D"], "VCAS");
    }

    #[test]
    fn device_pins_find_columns_alone() {
        for item in devices() {
            let terminals = item
                .cell
                .pins
                .iter()
                .map(|p| Terminal {
                    net: p.name.clone(),
                    layer: p.layer,
                    rect: p.rect,
                })
                .collect();
            let row = Row {
                terminals,
                obstacles: Vec::new(),
                base: item.cell.outline.unwrap().y1,
                channel: Channel::new(&item.cell.pins.iter().map(|p| p.name.clone()).collect::<Vec<_>>()),
            };
            router::columns(&[row]).unwrap_or_else(|e| panic!("{}: {}", item.cell.name, e));
        }
    }

    #[test]
    fn tile_routes_with_stand_ins_and_brings_out_its_ports() {
        let tile = draw(&stand_ins()).unwrap();
        let mut names: Vec<_> = tile.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["IREF", "PD", "VBIAS", "VCAS", "VDDA", "VSS"]);
        let outline = tile.outline.unwrap();
        assert!(tile.pins.iter().all(|p| p.layer == MET3 && p.rect.x0 == outline.x0));
        assert_eq!(tile.references.len(), 1 + 3 + 8 + 26);
        let hvi: Vec<_> = tile.shapes_on(HVI).collect();
        assert_eq!(hvi, vec![&outline]);
    }

    #[test]
    fn shielded_nets_leave_between_ground_tracks() {
        let tile = draw(&stand_ins()).unwrap();
        let pin = |name: &str| tile.pins.iter().find(|p| p.name == name).unwrap().rect;
        let tracks: Vec<&Rect> = tile.shapes_on(MET3).filter(|t| t.x0 == 0).collect();
        for net in SHIELDED {
            let track = pin(net);
            let below = tracks.iter().filter(|t| t.y1 <= track.y0).max_by_key(|t| t.y1).unwrap();
            let above = tracks.iter().filter(|t| t.y0 >= track.y1).min_by_key(|t| t.y0).unwrap();
            let full = tile.shapes_on(MET3).find(|t| t.y0 == track.y0 && t.x0 == 0).unwrap();
            for shield in [below, above] {
                assert!(shield.x1 >= full.x1, "{} shield short", net);
                assert_eq!(shield.y0.max(track.y0) - shield.y1.min(track.y1), MET3_2.value);
            }
        }
        let vss = pin("VSS");
        assert_eq!(vss.height(), router::POWER_TRACK);
    }

    #[test]
    fn missing_block_is_an_error() {
        let mut blocks = stand_ins();
        blocks.remove("aid_mirror");
        assert!(draw(&blocks).unwrap_err().contains("no layout of aid_mirror"));
    }

    #[test]
    fn cells_of_one_name_must_be_equal() {
        let mut a = Cell::new("unit");
        a.add(DIFF, Rect::new(0, 0, 500, 290));
        let mut b = a.clone();
        let mut top = Cell::new("top");
        top.instance(&Rc::new(a.clone()), 0, 0);
        top.instance(&Rc::new(a), 1000, 0);
        share(&mut top).unwrap();
        assert!(Rc::ptr_eq(&top.references[0].cell, &top.references[1].cell));
        b.add(DIFF, Rect::new(0, 1000, 500, 1290));
        top.instance(&Rc::new(b), 2000, 0);
        assert!(share(&mut top).unwrap_err().contains("two different cells called unit"));
    }
}
