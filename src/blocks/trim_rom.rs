//! The trim ROM: eight words of eight bits in a via-programmed NOR array, read once on the rising edge
//! of en and held in latches until en falls. A replica column, programmed in every row, times the read.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Guarded, Model};
use crate::geometry::{snap_down, snap_up, Nm, Place, Rect};
use crate::primitives::guard::{around, Ring, BAND};
use crate::primitives::logic::{self, GateSize, Kind};
use crate::primitives::wiring::Channel;
use crate::primitives::rom::{precharge, Tile};
use crate::spec::{Spec, WORDS};
use crate::tech::*;
use crate::tiler::{self, CODE_BITS};

use super::{band, part, place_row, taps_of, trunks, Part, BAND_MARGIN, GROUP_GAP, JOIN, LEAD, LINE, RING_CLEARANCE, ROW_SPACE};

/// The sizes that a sizing study changes, in nm.
#[derive(Clone, Debug)]
pub struct Sizes {
    /// Width and length of a bit cell.
    pub bit: (Nm, Nm),
    /// Total width, length and finger count of each precharge PMOS.
    pub precharge: (Nm, Nm, usize),
    /// Inverters between the replica's sense inverter and the strobe, an even number.
    pub delay_stages: usize,
    pub gate: GateSize,
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes { bit: (1000, 450), precharge: (2000, 450, 2), delay_stages: 2, gate: GateSize::DEFAULT }
    }
}

pub const PORTS: [(&str, Direction); 15] = [
    ("vdd", Direction::Supply),
    ("vss", Direction::Supply),
    ("en", Direction::Input),
    ("sel0", Direction::Input),
    ("sel1", Direction::Input),
    ("sel2", Direction::Input),
    ("q0", Direction::Output),
    ("q1", Direction::Output),
    ("q2", Direction::Output),
    ("q3", Direction::Output),
    ("q4", Direction::Output),
    ("q5", Direction::Output),
    ("q6", Direction::Output),
    ("q7", Direction::Output),
    ("done", Direction::Output),
];

const NAME: &str = "trim_rom";
const BITS: usize = 2 * CODE_BITS;
const SELECTS: usize = 3;
/// Sense latches in each row of gates.
const BITS_PER_ROW: usize = 2;
/// Words decoded in each row of gates.
const WORDS_PER_ROW: usize = 4;

/// The rows of gates, top to bottom: the sense inverters, one on each bit line in the order of the
/// columns, the decoder rows, the control and replica row, and the rows of sense latches.
fn logic_rows(sizes: &Sizes) -> Result<Vec<Vec<Part>>, String> {
    let size = &sizes.gate;
    let inv1 = logic::build(Kind::Inv(1), size)?;
    let inv2 = logic::build(Kind::Inv(2), size)?;
    let inv4 = logic::build(Kind::Inv(4), size)?;
    let nand3 = logic::build(Kind::Nand3, size)?;
    let nor2 = logic::build(Kind::Nor2, size)?;
    let latch = logic::latch(size)?;
    let mut rows = Vec::new();

    // sense inverters
    let mut row = Vec::new();
    for b in 0..BITS {
        let (bl, d) = (format!("bl{b}"), format!("d{b}"));
        row.push(part(format!("inv_bl{b}"), &inv1, &[("a", &bl), ("y", &d)]));
    }
    row.push(part("inv_r0".into(), &inv1, &[("a", "rbl"), ("y", "r0")]));
    rows.push(row);

    // decoder and word-line drivers
    for first in (0..WORDS).step_by(WORDS_PER_ROW) {
        let mut row = Vec::new();
        if first == 0 {
            for k in 0..SELECTS {
                let (sel, selb) = (format!("sel{k}"), format!("selb{k}"));
                row.push(part(format!("inv_selb{k}"), &inv1, &[("a", &sel), ("y", &selb)]));
            }
        }
        for w in first..first + WORDS_PER_ROW {
            let pick = |k: usize| if w >> k & 1 == 1 { format!("sel{k}") } else { format!("selb{k}") };
            let (dec, wl) = (format!("dec{w}"), format!("wl{w}"));
            row.push(part(format!("nand_dec{w}"), &nand3, &[("a", &pick(2)), ("b", &pick(1)), ("c", &pick(0)), ("y", &dec)]));
            row.push(part(format!("nor_wl{w}"), &nor2, &[("a", &dec), ("b", "actb"), ("y", &wl)]));
        }
        rows.push(row);
    }

    // control and replica
    let mut row = vec![
        part("inv_enb".into(), &inv1, &[("a", "en"), ("y", "enb")]),
        part("nor_act".into(), &nor2, &[("a", "enb"), ("b", "done"), ("y", "act")]),
        part("inv_actb".into(), &inv2, &[("a", "act"), ("y", "actb")]),
        part("inv_pre".into(), &inv4, &[("a", "actb"), ("y", "pre")]),
    ];
    for k in 1..=sizes.delay_stages {
        let (from, to) = (format!("r{}", k - 1), if k == sizes.delay_stages { "trig".to_string() } else { format!("r{k}") });
        row.push(part(format!("inv_r{k}"), &inv1, &[("a", &from), ("y", &to)]));
    }
    row.push(part("latch_done".into(), &latch, &[("d", "vdd"), ("en", "trig"), ("clr", "enb"), ("q", "done")]));
    rows.push(row);

    // sense latches
    for first in (0..BITS).step_by(BITS_PER_ROW) {
        let mut row = Vec::new();
        for b in first..first + BITS_PER_ROW {
            let (d, q) = (format!("d{b}"), format!("q{b}"));
            row.push(part(format!("latch_q{b}"), &latch, &[("d", &d), ("en", "act"), ("clr", "enb"), ("q", &q)]));
        }
        rows.push(row);
    }
    Ok(rows)
}

fn check(sizes: &Sizes) -> Result<(), String> {
    if sizes.delay_stages < 2 || sizes.delay_stages % 2 != 0 {
        return Err(format!("{NAME}: {} delay stages must be an even number of at least 2", sizes.delay_stages));
    }
    Ok(())
}

/// Rise of a bit line's sideways step for each rank, so that at the default sizes the corners of two
/// neighbouring steps stay 1 um apart.
const STEP: Nm = 850;

pub fn build(spec: &Spec, sizes: &Sizes) -> Result<Rc<Cell>, String> {
    check(sizes)?;
    let mut cell = Cell::new(NAME);
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }
    let tile = Tile::new(sizes.bit.0, sizes.bit.1).map_err(|e| format!("{NAME}: {e}"))?;
    let pattern = tiler::trim_words(NAME, &spec.codes)?;
    let array = tiler::rom(&tile, &pattern)?;
    let columns = pattern.columns();
    let line_nets: Vec<String> = (0..columns).map(|c| if c < BITS { format!("bl{c}") } else { "rbl".to_string() }).collect();

    // array in its substrate ring, its vss straps run into the ring's right side
    let mut nets: Vec<String> = (0..pattern.rows()).map(|r| format!("wl{r}")).collect();
    nets.extend(line_nets.iter().cloned());
    nets.push("vss".into());
    let refs: Vec<&str> = nets.iter().map(|n| n.as_str()).collect();
    let body = cell.place("array", &array.cell, Place::at(0, 0), &refs);
    cell.guarded.push(Guarded::Mos { group: format!("{NAME}_array"), model: Model::HvNmos, members: array.rows.clone() });
    let (array_ring, inner) = around(&format!("{NAME}_array_ring"), Ring::Substrate, array.cell.bbox(), true)?;
    let array_ring_at = cell.place_named("array_ring", &array_ring, Place::at(0, 0), &[("tie", "vss")]);
    for strap in cell.terminals_of(body, "vss") {
        cell.add(METAL1, Rect::new(strap.rect.x0, strap.rect.y0, inner.x1 + BAND, strap.rect.y1));
    }
    let array_top = inner.y1 + BAND;

    // precharge above the array in its n-well ring
    let pre = precharge(&tile, columns, sizes.precharge)?;
    let pre_box = pre.bbox();
    let lift = snap_up(array_top + GROUP_GAP + BAND + RING_CLEARANCE - pre_box.y0);
    let mut map: Vec<(&str, &str)> = line_nets.iter().enumerate().map(|(c, net)| (pre.ports[c].name.as_str(), net.as_str())).collect();
    map.extend([("pre", "pre"), ("vdd", "vdd")]);
    let pre_at = cell.place_named("precharge", &pre, Place::at(0, lift), &map);
    let placed = Place::at(0, lift).rect(&pre_box);
    cell.guarded.push(Guarded::Mos { group: format!("{NAME}_precharge"), model: Model::HvPmos, members: vec![placed] });
    let (pre_ring, pre_inner) = around(&format!("{NAME}_precharge_ring"), Ring::NWell, placed, true)?;
    let pre_ring_at = cell.place_named("precharge_ring", &pre_ring, Place::at(0, 0), &[("tie", "vdd")]);
    for strap in cell.terminals_of(pre_at, "vdd") {
        cell.add(METAL1, Rect::new(strap.rect.x0, strap.rect.y0, pre_inner.x1 + BAND, strap.rect.y1));
    }

    // a trunk for every net that leaves its row or block, but the bit lines, which stay on Metal2
    let rows = logic_rows(sizes)?;
    let mut places: Vec<(String, usize)> = nets.iter().map(|n| (n.clone(), 0)).collect();
    places.extend(map.iter().map(|(_, n)| (n.to_string(), 1)));
    for (k, row) in rows.iter().enumerate() {
        for gate in row {
            let signals = gate.nets.iter().filter(|(port, _)| gate.cell.ports.iter().any(|p| p.name == *port && p.direction != Direction::Supply));
            places.extend(signals.map(|(_, net)| (net.clone(), k + 2)));
        }
    }
    places.retain(|(net, _)| !line_nets.contains(net));
    let ports: Vec<&str> = PORTS.iter().map(|(p, _)| *p).collect();
    let trunks = trunks(&places, &ports);
    let trunk_refs: Vec<(&str, Nm)> = trunks.iter().map(|(n, w)| (n.as_str(), *w)).collect();
    let left = inner.x0.min(pre_inner.x0) - BAND;
    let mut channel = Channel::new(&trunk_refs, left);

    // word lines, precharge gates and ring ties to the channel
    for r in 0..pattern.rows() {
        let net = format!("wl{r}");
        for t in cell.terminals_of(body, &net) {
            channel.connect(&mut cell, &net, &t)?;
        }
    }
    for t in cell.terminals_of(pre_at, "pre") {
        channel.connect(&mut cell, "pre", &t)?;
    }
    let t = cell.terminal_of(array_ring_at, "tie");
    channel.connect(&mut cell, "vss", &t)?;
    let t = cell.terminal_of(pre_ring_at, "tie");
    channel.connect(&mut cell, "vdd", &t)?;

    // bit lines up to the precharge
    let mut ends = Vec::new();
    for c in 0..columns {
        let port = format!("bl{c}");
        let low = cell.terminal_of(body, &port).rect;
        let high = cell.terminal_of(pre_at, &port).rect;
        cell.add(METAL2, Rect::new(low.x0, low.y1 - JOIN, low.x1, high.y0 + JOIN));
        ends.push((low.centre().x, low.y0));
    }

    // sense inverters right below the array ring, low enough for the bit lines' steps
    let (start, inputs) = sense_row(&rows[0], &line_nets, &ends, left)?;
    let offsets: Vec<Nm> = inputs.iter().zip(&ends).map(|(input, (x, _))| input - x).collect();
    let ranks = step_ranks(&offsets);
    let lowest = ends.iter().map(|(_, y)| *y).min().unwrap_or(0);
    let highest = ranks.iter().max().copied().unwrap_or(0);
    let mut top = snap_down((inner.y0 - BAND - ROW_SPACE).min(lowest - (highest + 1) * STEP));

    // rows of gates, each above its own band
    let height = logic::height(&sizes.gate);
    for (k, row) in rows.iter().enumerate() {
        let y = top - height;
        let x = if k == 0 { start } else { left + LEAD };
        let placed = place_row(&mut cell, &mut channel, row, x, y, left)?;
        let mut taps = Vec::new();
        for &at in &placed {
            taps.extend(taps_of(&cell, at)?);
        }
        if k == 0 {
            bit_lines(&mut cell, &placed, &ends, &ranks, top);
            taps.retain(|t| !line_nets.contains(&t.net));
        }
        let bottom = band(&mut cell, &mut channel, &taps, y - BAND_MARGIN)?;
        top = (bottom - BAND_MARGIN).min(y - ROW_SPACE);
    }
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// The left end of the row of sense inverters and the x of each inverter's input. The inverters abut,
/// and the middle one's input lies on its bit line unless the row would then come within LEAD of the
/// channel. Their inputs must be the bit lines in the order of the columns.
fn sense_row(row: &[Part], line_nets: &[String], ends: &[(Nm, Nm)], left: Nm) -> Result<(Nm, Vec<Nm>), String> {
    let nets: Vec<&str> = row.iter().map(|g| g.nets.iter().find(|(p, _)| p == "a").map_or("", |(_, n)| n.as_str())).collect();
    if nets != line_nets.iter().map(|n| n.as_str()).collect::<Vec<_>>() {
        return Err(format!("{NAME}: the sense inverters read {nets:?}, not the bit lines in column order"));
    }
    let mut inputs = Vec::new();
    let mut x = 0;
    for gate in row {
        let outline = gate.cell.outline.ok_or_else(|| format!("{NAME}: {} has no outline", gate.cell.name))?;
        let pad = gate.cell.terminals.iter().find(|t| t.port == "a").ok_or_else(|| format!("{NAME}: {} has no input pad", gate.cell.name))?;
        inputs.push(x + pad.rect.centre().x - outline.x0);
        x += outline.width();
    }
    let middle = row.len() / 2;
    let start = snap_down(ends[middle].0 - inputs[middle]).max(left + LEAD);
    Ok((start, inputs.iter().map(|x| x + start).collect()))
}

/// The rank of each bit line's sideways step by its offset, 0 for a line that goes straight. A line
/// that moves right steps above each line left of it that also moves right, and a line that moves left
/// above each such line right of it, so that no line moves towards a neighbour that has yet to move.
fn step_ranks(offsets: &[Nm]) -> Vec<Nm> {
    let ranks = offsets.iter().enumerate().map(|(c, o)| match o.signum() {
        1 => offsets[..=c].iter().filter(|o| **o > 0).count(),
        -1 => offsets[c..].iter().filter(|o| **o < 0).count(),
        _ => 0,
    });
    ranks.map(|r| r as Nm).collect()
}

/// Runs each bit line from the array's lower edge down to the input pad of its sense inverter on Metal2
/// 0.2 um wide, stepping sideways at the height of its rank above the row.
fn bit_lines(cell: &mut Cell, placed: &[usize], ends: &[(Nm, Nm)], ranks: &[Nm], top: Nm) {
    let half = VIA_SIZE / 2;
    for ((&at, &(x, y)), rank) in placed.iter().zip(ends).zip(ranks) {
        let pad = cell.terminal_of(at, "a").rect.centre();
        let step = top + rank * STEP;
        cell.add(METAL2, Rect::new(x - LINE / 2, step - LINE / 2, x + LINE / 2, y + JOIN));
        cell.add(METAL2, Rect::new(x.min(pad.x) - LINE / 2, step - LINE / 2, x.max(pad.x) + LINE / 2, step + LINE / 2));
        cell.add(METAL2, Rect::new(pad.x - LINE / 2, pad.y - half - VIA_ENDCAP, pad.x + LINE / 2, step + LINE / 2));
        cell.add(VIA1, Rect::new(pad.x - half, pad.y - half, pad.x + half, pad.y + half));
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::probe::{mos_groups};
    use crate::cell::Shape;

    fn spec() -> Spec {
        Spec::parse(include_str!("../../spec.toml")).unwrap()
    }

    #[test]
    fn the_netlist_joins_the_read_path() {
        let cell = build(&spec(), &Sizes::default()).unwrap();
        let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["vdd", "vss", "en", "sel0", "sel1", "sel2", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "done"]);
        let nets = |name: &str| cell.instances.iter().find(|i| i.name == name).unwrap_or_else(|| panic!("no {name}")).nets.join(" ");
        assert_eq!(nets("nor_act"), "enb done act vdd vss");
        assert_eq!(nets("inv_pre"), "actb pre vdd vss");
        assert_eq!(nets("nand_dec5"), "sel2 selb1 sel0 dec5 vdd vss");
        assert_eq!(nets("nor_wl5"), "dec5 actb wl5 vdd vss");
        assert_eq!(nets("latch_q3"), "d3 act enb q3 vdd vss");
        assert_eq!(nets("inv_r2"), "r1 trig vdd vss");
        assert_eq!(nets("latch_done"), "vdd trig enb done vdd vss");
        assert!(nets("array").ends_with("bl7 rbl vss"));
        assert_eq!(nets("precharge"), "bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rbl pre vdd");
    }

    #[test]
    fn an_odd_delay_fails() {
        for stages in [0, 3] {
            let error = build(&spec(), &Sizes { delay_stages: stages, ..Sizes::default() }).unwrap_err();
            assert_eq!(error, format!("trim_rom: {stages} delay stages must be an even number of at least 2"));
        }
    }

    #[test]
    fn the_replica_lies_at_the_far_end_of_the_word_lines() {
        let cell = build(&spec(), &Sizes::default()).unwrap();
        let array = cell.instances.iter().position(|i| i.name == "array").unwrap();
        let lines: Vec<Nm> = (0..9).map(|c| cell.terminal_of(array, &format!("bl{c}")).rect.x0).collect();
        let pads: Vec<Nm> = (0..8).map(|r| cell.terminal_of(array, &format!("wl{r}")).rect.x1).collect();
        assert!(pads.iter().all(|p| p < &lines[0]), "{pads:?}");
        assert_eq!(lines.iter().max(), Some(&lines[8]));
        assert_eq!(cell.instances[array].nets[16], "rbl");
    }

    /// The shapes of Metal1 to Metal4 and their vias joined to `seed` on `layer`.
    fn joined(shapes: &[Shape], layer: Layer, seed: Rect) -> Vec<Shape> {
        let stack = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4];
        let level = |l: Layer| stack.iter().position(|s| *s == l);
        let touch = |a: &Rect, b: &Rect| {
            let (w, h) = (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0));
            w >= 0 && h >= 0 && w + h > 0
        };
        let mut found = vec![Shape { layer, rect: seed }];
        let mut done = vec![false; shapes.len()];
        let mut k = 0;
        while k < found.len() {
            let (from, rect) = (level(found[k].layer).unwrap(), found[k].rect);
            for (i, shape) in shapes.iter().enumerate() {
                let Some(to) = level(shape.layer) else { continue };
                let joins = match from.abs_diff(to) {
                    0 => from % 2 == 0 && touch(&rect, &shape.rect),
                    1 => rect.overlaps(&shape.rect),
                    _ => false,
                };
                if joins && !done[i] {
                    done[i] = true;
                    found.push(*shape);
                }
            }
            k += 1;
        }
        found
    }

    /// The Metal2 of each bit line, after checking that it stays below Metal3 and reaches the input of
    /// its own sense inverter and of no other.
    fn bit_lines_of(cell: &Cell) -> Vec<Vec<Rect>> {
        let shapes = cell.flat_shapes();
        let index = |name: &str| cell.instances.iter().position(|i| i.name == name).unwrap_or_else(|| panic!("no {name}"));
        let array = index("array");
        let inverters: Vec<String> = (0..9).map(|c| if c < 8 { format!("inv_bl{c}") } else { "inv_r0".into() }).collect();
        let pads: Vec<Rect> = inverters.iter().map(|name| cell.terminal_of(index(name), "a").rect).collect();
        let mut lines = Vec::new();
        for c in 0..9 {
            let line = joined(&shapes, METAL2, cell.terminal_of(array, &format!("bl{c}")).rect);
            let upper: Vec<_> = line.iter().filter(|s| [VIA2, METAL3, VIA3, METAL4].contains(&s.layer)).collect();
            assert!(upper.is_empty(), "bit line {c} reaches {:?} at {}", upper[0].layer, upper[0].rect);
            let reached: Vec<usize> = (0..9).filter(|&p| line.iter().any(|s| s.layer == METAL1 && s.rect == pads[p])).collect();
            assert_eq!(reached, [c], "bit line {c}");
            lines.push(line.iter().filter(|s| s.layer == METAL2).map(|s| s.rect).collect());
        }
        lines
    }

    /// The least distance between the Metal2 of neighbouring bit lines below `below`, in nm.
    fn least_space(lines: &[Vec<Rect>], below: Nm) -> f64 {
        let mut least = f64::MAX;
        for pair in lines.windows(2) {
            for a in pair[0].iter().filter(|r| r.y0 < below) {
                for b in pair[1].iter().filter(|r| r.y0 < below) {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
                    least = least.min(dx.hypot(dy));
                }
            }
        }
        least
    }

    #[test]
    fn each_bit_line_runs_on_metal2_to_its_own_inverter() {
        let cell = build(&spec(), &Sizes::default()).unwrap();
        let lines = bit_lines_of(&cell);
        assert!(least_space(&lines, 0) >= 1000.0, "{}", least_space(&lines, 0));
    }

    #[test]
    fn the_bit_lines_fan_in_or_out_at_any_size() {
        let long = GateSize { l: 2000, ..GateSize::DEFAULT };
        for sizes in [Sizes { bit: (500, 450), precharge: (2000, 450, 4), ..Sizes::default() }, Sizes { bit: (2000, 450), ..Sizes::default() }, Sizes { gate: long, ..Sizes::default() }] {
            let cell = build(&spec(), &sizes).unwrap();
            let lines = bit_lines_of(&cell);
            assert!(least_space(&lines, Nm::MAX) >= MN_WIDE_SPACE as f64, "{sizes:?}: {}", least_space(&lines, Nm::MAX));
        }
    }

    #[test]
    fn an_outer_line_steps_above_its_inner_neighbour() {
        assert_eq!(step_ranks(&[-180, -90, 0, 90, 180]), [2, 1, 0, 1, 2]);
        assert_eq!(step_ranks(&[180, 90, 0, -90, -180]), [1, 2, 0, 2, 1]);
        assert_eq!(step_ranks(&[30, 120, 210]), [1, 2, 3]);
        assert_eq!(step_ranks(&[-210, -120, -30]), [3, 2, 1]);
    }

    #[test]
    fn every_port_is_a_pin_on_its_trunk() {
        let cell = build(&spec(), &Sizes::default()).unwrap();
        let pins: Vec<_> = cell.pins.iter().map(|p| p.port.as_str()).collect();
        for (port, _) in PORTS {
            assert_eq!(pins.iter().filter(|p| **p == port).count(), 1, "{port}");
        }
        assert!(cell.pins.iter().all(|p| p.metal == METAL4));
    }

    #[test]
    fn the_array_and_the_precharge_are_guarded() {
        let cell = build(&spec(), &Sizes::default()).unwrap();
        let groups = mos_groups(&cell);
        assert_eq!(groups, [("trim_rom_array".into(), Model::HvNmos, 8), ("trim_rom_precharge".into(), Model::HvPmos, 1)]);
    }

    #[test]
    fn a_bad_bit_size_names_the_cell_and_the_value() {
        let error = build(&spec(), &Sizes { bit: (995, 450), ..Sizes::default() }).unwrap_err();
        assert_eq!(error, "trim_rom: rombit1_w995_l450: width 995 nm is under 0.5 um or not a multiple of 10 nm");
        let error = build(&spec(), &Sizes { precharge: (3000, 450, 2), ..Sizes::default() }).unwrap_err();
        assert!(error.starts_with("precharge9_pitch1250_w3000_l450_f2: 2 fingers of 3000 nm"), "{error}");
    }

    #[test]
    fn a_longer_delay_adds_inverters_before_the_strobe() {
        let cell = build(&spec(), &Sizes { delay_stages: 6, ..Sizes::default() }).unwrap();
        let chain: Vec<_> = cell.instances.iter().filter(|i| i.name.starts_with("inv_r")).map(|i| i.nets[1].as_str()).collect();
        assert_eq!(chain, ["r0", "r1", "r2", "r3", "r4", "r5", "trig"]);
    }
}
