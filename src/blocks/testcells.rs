//! Small cells that hold one primitive each, so that drc, lvs and pex judge it alone.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Guarded, Model, Terminal};
use crate::geometry::{snap_down, Nm, Place, Rect};
use crate::primitives::guard::{around, Ring, BAND};
use crate::primitives::logic::{self, GateSize};
use crate::primitives::mim::{unit_side, CapArray, BANK_UNIT};
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::rom::{precharge, Tile};
use crate::primitives::serpentine::{Kind, Serpentine};
use crate::primitives::wiring::Channel;
use crate::spec::Spec;
use crate::tech::{HV_NMOS_LMIN, HV_PMOS_LMIN, METAL1, METAL2, METAL4, TOPMETAL1};
use crate::tiler::{self, Pattern};

use super::{stack, RING_CLEARANCE};

/// Brings the given ports of one instance and the tie of its ring to a channel left of `right`, each
/// on the trunk of its net, the tie's trunk the wider.
fn route(cell: &mut Cell, right: Nm, instance: usize, joins: &[(&str, &str)], ring: usize, tie: &str) -> Result<(), String> {
    let mut trunks: Vec<(&str, Nm)> = Vec::new();
    for net in joins.iter().map(|(_, net)| *net).chain([tie]) {
        if !trunks.iter().any(|(known, _)| *known == net) {
            trunks.push((net, if net == tie { 1000 } else { 400 }));
        }
    }
    let mut channel = Channel::new(&trunks, right);
    for (port, net) in joins {
        let t = cell.terminal_of(instance, port);
        channel.connect(cell, net, &t)?;
    }
    let t = cell.terminal_of(ring, "tie");
    channel.connect(cell, tie, &t)?;
    channel.finish(cell)
}

/// One hv device in its guard ring, with its source, drain and gate on separate ports.
pub fn device(name: &str, polarity: Polarity, fingers: usize) -> Result<Rc<Cell>, String> {
    let (kind, body) = match polarity {
        Polarity::N => (Ring::Substrate, "vss"),
        Polarity::P => (Ring::NWell, "vdd"),
    };
    let row = Row::single(polarity, 2000, polarity.lmin(), fingers).build()?;
    let mut cell = Cell::new(name);
    for port in ["d", "g", "s"] {
        cell.port(port, Direction::InOut);
    }
    cell.port(body, Direction::Supply);
    let group = stack(&mut cell, name, kind, 0, &[("m1", row, vec![("d", "d"), ("g", "g"), ("s", "s"), ("b", body)])], body, true, false)?;
    route(&mut cell, group.outer.x0, group.rows[0], &[("d", "d"), ("g", "g"), ("s", "s")], group.ring, body)?;
    Ok(Rc::new(cell))
}

/// A PMOS mirror of 1 to `ratio` in its n-well ring, its input diode-connected.
pub fn mirror(name: &str, ratio: usize) -> Result<Rc<Cell>, String> {
    let row = Row::mirror(Polarity::P, 1000, 1000, ratio).build()?;
    let mut cell = Cell::new(name);
    cell.port("in", Direction::InOut);
    cell.port("out", Direction::InOut);
    cell.port("vdd", Direction::Supply);
    let map = vec![("d1", "in"), ("d2", "out"), ("g", "in"), ("s", "vdd"), ("b", "vdd")];
    let group = stack(&mut cell, name, Ring::NWell, 0, &[("mirror", row, map)], "vdd", true, false)?;
    route(&mut cell, group.outer.x0, group.rows[0], &[("d1", "in"), ("g", "in"), ("d2", "out"), ("s", "vdd")], group.ring, "vdd")?;
    Ok(Rc::new(cell))
}

/// The bias's NMOS pair of 1 to 4 in common-centroid order, in its substrate ring, every terminal on a
/// port of its own.
pub fn common_centroid() -> Result<Rc<Cell>, String> {
    let name = "tc_ccpair";
    let row = Row::common_centroid(Polarity::N, 2000, 1000, 4).build()?;
    let mut cell = Cell::new(name);
    let nets = ["da", "db", "g", "sa", "sb"];
    for port in nets {
        cell.port(port, Direction::InOut);
    }
    cell.port("vss", Direction::Supply);
    let joins: Vec<(&str, &str)> = nets.iter().map(|n| (*n, *n)).collect();
    let mut map = joins.clone();
    map.push(("b", "vss"));
    let group = stack(&mut cell, name, Ring::Substrate, 0, &[("pair", row, map)], "vss", true, false)?;
    route(&mut cell, group.outer.x0, group.rows[0], &joins, group.ring, "vss")?;
    Ok(Rc::new(cell))
}

/// A serpentine of 0.5 um bars 5 um long in a substrate ring.
pub fn serpentine(name: &str, kind: Kind, bars: usize) -> Result<Rc<Cell>, String> {
    let serp = Serpentine { kind, w: 500, l: 5000, bars }.build()?;
    let mut cell = Cell::new(name);
    cell.port("a", Direction::InOut);
    cell.port("b", Direction::InOut);
    cell.port("vss", Direction::Supply);
    let (guard, inner) = around(&format!("{name}_ring"), Ring::Substrate, serp.bbox(), false)?;
    let body = cell.place_named("r", &serp, Place::at(0, 0), &[("a", "a"), ("b", "b"), ("bn", "vss")]);
    let tie = cell.place_named("ring", &guard, Place::at(0, 0), &[("tie", "vss")]);
    route(&mut cell, inner.x0 - BAND, body, &[("a", "a"), ("b", "b")], tie, "vss")?;
    Ok(Rc::new(cell))
}

/// Runs each bit line of an instance up on Metal2 past `above`, the top of its ring, to a stub of its
/// own height, and joins the stub to the line's trunk.
fn bit_lines_up(cell: &mut Cell, channel: &mut Channel, instance: usize, bits: &[String], above: Nm) -> Result<(), String> {
    // a stub 300 wide, at the wide space from the next
    let step: Nm = 600;
    for (c, net) in bits.iter().enumerate() {
        let line = cell.terminal_of(instance, net).rect;
        let y = above + RING_CLEARANCE + c as Nm * step;
        let end = Rect::new(line.x0, y - step / 4, line.x1, y + step / 4);
        cell.add(METAL2, Rect::new(line.x0, line.y1, line.x1, end.y1));
        let x = line.centre().x;
        channel.connect_at(cell, net, &Terminal { port: net.clone(), layer: METAL2, rect: end }, x)?;
    }
    Ok(())
}

/// The 4 x 4 ROM pattern of the test cell, in which every row and every column holds both values.
pub const ROM_PATTERN_4X4: &str = include_str!("../../tests/cases/rom_pattern_4x4.txt");
pub const ROM_PATTERN_3X2: &str = include_str!("../../tests/cases/rom_pattern_3x2.txt");

/// A ROM array of 1 um bit cells in a substrate ring. Each vss strap runs on Metal1 into the ring's
/// right side, and each bit line runs up on Metal2 past the ring to a stub of its own height.
pub fn rom(name: &str, pattern: &str, bit_w: Nm) -> Result<Rc<Cell>, String> {
    let pattern = Pattern::parse(name, pattern)?;
    let array = tiler::rom(&Tile::new(bit_w, HV_NMOS_LMIN)?, &pattern)?;
    let mut cell = Cell::new(name);
    let words: Vec<String> = (0..pattern.rows()).map(|r| format!("wl{r}")).collect();
    let bits: Vec<String> = (0..pattern.columns()).map(|c| format!("bl{c}")).collect();
    for port in &words {
        cell.port(port, Direction::Input);
    }
    for port in &bits {
        cell.port(port, Direction::InOut);
    }
    cell.port("vss", Direction::Supply);
    let nets: Vec<&str> = array.cell.ports.iter().map(|p| p.name.as_str()).collect();
    let body = cell.place("array", &array.cell, Place::at(0, 0), &nets);
    cell.guarded.push(Guarded::Mos { group: name.to_string(), model: Model::HvNmos, members: array.rows.clone() });

    let (guard, inner) = around(&format!("{name}_ring"), Ring::Substrate, array.cell.bbox(), true)?;
    let tie = cell.place_named("ring", &guard, Place::at(0, 0), &[("tie", "vss")]);
    for strap in cell.terminals_of(body, "vss") {
        cell.add(METAL1, Rect::new(strap.rect.x0, strap.rect.y0, inner.x1 + BAND, strap.rect.y1));
    }

    let mut trunks: Vec<(&str, Nm)> = words.iter().chain(&bits).map(|n| (n.as_str(), 400)).collect();
    trunks.push(("vss", 1000));
    let mut channel = Channel::new(&trunks, inner.x0 - BAND);
    for net in &words {
        let t = cell.terminal_of(body, net);
        channel.connect(&mut cell, net, &t)?;
    }
    bit_lines_up(&mut cell, &mut channel, body, &bits, inner.y1 + BAND)?;
    let t = cell.terminal_of(tie, "tie");
    channel.connect(&mut cell, "vss", &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// A precharge row for `columns` bit lines of bit cells `bit_w` wide, in an n-well ring. Each vdd line
/// runs on Metal1 into the ring's right side, and the bit lines run up past the ring as in the ROM
/// cells.
pub fn precharge_row(bit_w: Nm, columns: usize, size: (Nm, Nm, usize)) -> Result<Rc<Cell>, String> {
    let row = precharge(&Tile::new(bit_w, HV_NMOS_LMIN)?, columns, size)?;
    let name = format!("tc_{}", row.name);
    let mut cell = Cell::new(&name);
    let bits: Vec<String> = (0..columns).map(|c| format!("bl{c}")).collect();
    for port in &bits {
        cell.port(port, Direction::InOut);
    }
    cell.port("pre", Direction::Input);
    cell.port("vdd", Direction::Supply);
    let nets: Vec<&str> = row.ports.iter().map(|p| p.name.as_str()).collect();
    let body = cell.place("precharge", &row, Place::at(0, 0), &nets);
    cell.guarded.push(Guarded::Mos { group: name.clone(), model: Model::HvPmos, members: vec![row.bbox()] });

    let (guard, inner) = around(&format!("{name}_ring"), Ring::NWell, row.bbox(), true)?;
    let tie = cell.place_named("ring", &guard, Place::at(0, 0), &[("tie", "vdd")]);
    for line in cell.terminals_of(body, "vdd") {
        cell.add(METAL1, Rect::new(line.rect.x0, line.rect.y0, inner.x1 + BAND, line.rect.y1));
    }

    let mut trunks: Vec<(&str, Nm)> = bits.iter().map(|n| (n.as_str(), 400)).collect();
    trunks.extend([("pre", 400), ("vdd", 1000)]);
    let mut channel = Channel::new(&trunks, inner.x0 - BAND);
    for t in cell.terminals_of(body, "pre") {
        channel.connect(&mut cell, "pre", &t)?;
    }
    bit_lines_up(&mut cell, &mut channel, body, &bits, inner.y1 + BAND)?;
    let t = cell.terminal_of(tie, "tie");
    channel.connect(&mut cell, "vdd", &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// The columns and rows nearest a square that hold `units` exactly, with at most twice as many columns
/// as rows.
fn near_square(name: &str, units: usize) -> Result<(usize, usize), String> {
    let cols = (1..=units).find(|c| c * c >= units && units % c == 0).unwrap_or(units);
    let rows = units / cols.max(1);
    if units == 0 || cols > 2 * rows {
        return Err(format!("{name}: {units} units make no grid near a square"));
    }
    Ok((cols, rows))
}

/// The unit array of one load bank as spec.toml's [bank] sets it: the fixed units on vss and a binary
/// group b0, b1, ... for each bit. Errors name `name`, the cell that asks for it.
pub fn bank_array(name: &str, spec: &Spec) -> Result<CapArray, String> {
    let bank = &spec.bank;
    let steps = (1usize << bank.bits) - 1;
    let unit_pf = (bank.c_max_pf - bank.c_min_pf) / steps as f64;
    let fixed = bank.c_min_pf / unit_pf;
    if (fixed - fixed.round()).abs() > 1e-6 {
        return Err(format!("{name}: c_min_pf holds {fixed:.3} units of {unit_pf:.4} pF, not a whole number"));
    }
    if unit_side(unit_pf) != BANK_UNIT {
        return Err(format!("{name}: a unit of {unit_pf:.4} pF needs a side of {} nm, not {BANK_UNIT} nm", unit_side(unit_pf)));
    }
    let mut groups = vec![("vss".to_string(), fixed.round() as usize)];
    groups.extend((0..bank.bits).map(|k| (format!("b{k}"), 1usize << k)));
    let (cols, rows) = near_square(name, fixed.round() as usize + steps)?;
    Ok(CapArray { unit: BANK_UNIT, cols, rows, groups })
}

/// One load bank as spec.toml's [bank] sets it: the fixed units on vss and a binary group for each
/// bit, in common-centroid order inside the dummy ring. The pins of the bottom-plate nets are the
/// upper ends of the array's Metal4 spines, and top's pin lies on the TopMetal1 sheet.
pub fn cap_bank(spec: &Spec) -> Result<Rc<Cell>, String> {
    let name = "tc_cap_bank";
    let array = bank_array(name, spec)?.build()?;

    let mut cell = Cell::new(name);
    for port in &array.ports {
        cell.port(&port.name, port.direction);
    }
    let nets: Vec<&str> = array.ports.iter().map(|p| p.name.as_str()).collect();
    let at = cell.place("bank", &array, Place::at(0, 0), &nets);
    for net in &nets {
        let t = cell.terminal_of(at, net);
        if *net == "top" {
            let c = t.rect.centre();
            let half = snap_down(t.rect.width().min(t.rect.height()) / 8);
            cell.pin(net, TOPMETAL1, Rect::new(snap_down(c.x) - half, snap_down(c.y) - half, snap_down(c.x) + half, snap_down(c.y) + half));
        } else {
            cell.pin(net, METAL4, Rect::new(t.rect.x0, t.rect.y1 - 1000, t.rect.x1, t.rect.y1));
        }
    }
    Ok(Rc::new(cell))
}

/// Hv logic gates abutted left to right on their shared rails, each gate's pads and output labelled
/// on Metal1 as ports of their own. With one gate the ports keep the gate's names.
pub fn gates(name: &str, kinds: &[logic::Kind], size: &GateSize) -> Result<Rc<Cell>, String> {
    let mut cell = Cell::new(name);
    let mut x: Nm = 0;
    let mut rails = Vec::new();
    for (k, kind) in kinds.iter().enumerate() {
        let gate = logic::build(*kind, size)?;
        let outline = gate.outline.ok_or_else(|| format!("{name}: {} has no outline", gate.name))?;
        let prefix = if kinds.len() == 1 { String::new() } else { format!("g{k}") };
        let nets: Vec<String> = gate.ports.iter().map(|p| if p.name.starts_with('v') { p.name.clone() } else { format!("{prefix}{}", p.name) }).collect();
        for (port, net) in gate.ports.iter().zip(&nets) {
            if !cell.has_port(net) {
                cell.port(net, port.direction);
            }
        }
        let refs: Vec<&str> = nets.iter().map(|n| n.as_str()).collect();
        let at = cell.place(&format!("g{k}"), &gate, Place::at(x - outline.x0, -outline.y0), &refs);
        for (port, net) in gate.ports.iter().zip(&nets) {
            let t = cell.terminal_of(at, &port.name);
            if port.name.starts_with('v') {
                rails.push((net.clone(), t.rect));
            } else {
                cell.pin(net, METAL1, t.rect);
            }
        }
        x += outline.width();
    }
    for rail in ["vdd", "vss"] {
        let found: Vec<Rect> = rails.iter().filter(|(net, _)| net == rail).map(|(_, r)| *r).collect();
        let first = found.first().ok_or_else(|| format!("{name}: no gate carries {rail}"))?;
        cell.pin(rail, METAL1, Rect::new(first.x0, first.y0, first.x0 + 1000.min(first.width()), first.y1));
    }
    Ok(Rc::new(cell))
}

/// The latch with each port labelled on the terminal that the latch gives it.
pub fn latch(name: &str, size: &GateSize) -> Result<Rc<Cell>, String> {
    let body = logic::latch(size)?;
    let mut cell = Cell::new(name);
    for port in &body.ports {
        cell.port(&port.name, port.direction);
    }
    let nets: Vec<&str> = body.ports.iter().map(|p| p.name.as_str()).collect();
    let at = cell.place("latch", &body, Place::at(0, 0), &nets);
    for net in &nets {
        let t = cell.terminal_of(at, net);
        let rect = if net.starts_with('v') { Rect::new(t.rect.x0, t.rect.y0, t.rect.x0 + 1000, t.rect.y1) } else { t.rect };
        cell.pin(net, t.layer, rect);
    }
    Ok(Rc::new(cell))
}

/// The gates of the row test cell, each kind once and every kind beside a different one.
const GATE_ROW: [logic::Kind; 6] = [logic::Kind::Inv(1), logic::Kind::Nand2, logic::Kind::Nor2, logic::Kind::Nand3, logic::Kind::Inv(4), logic::Kind::Inv(2)];

pub fn all(spec: &Spec) -> Result<Vec<Rc<Cell>>, String> {
    Ok(vec![
        device("tc_hvnmos", Polarity::N, 2)?,
        device("tc_hvpmos", Polarity::P, 2)?,
        device("tc_hvnmos_f3", Polarity::N, 3)?,
        mirror("tc_mirror", 4)?,
        mirror("tc_mirror3", 3)?,
        common_centroid()?,
        serpentine("tc_serp_rhigh", Kind::Rhigh, 5)?,
        serpentine("tc_serp_rppd", Kind::Rppd, 5)?,
        serpentine("tc_serp_rppd_n1", Kind::Rppd, 1)?,
        cap_bank(spec)?,
        rom("tc_rom4x4", ROM_PATTERN_4X4, 1000)?,
        rom("tc_rom3x2_w500", ROM_PATTERN_3X2, 500)?,
        precharge_row(500, 2, (500, HV_PMOS_LMIN, 1))?,
        precharge_row(1000, 4, (3000, 450, 3))?,
        precharge_row(1000, 9, (2000, 450, 2))?,
        gates("tc_inv_x1", &[logic::Kind::Inv(1)], &GateSize::DEFAULT)?,
        gates("tc_inv_x2", &[logic::Kind::Inv(2)], &GateSize::DEFAULT)?,
        gates("tc_inv_x4", &[logic::Kind::Inv(4)], &GateSize::DEFAULT)?,
        gates("tc_inv_x1_wide", &[logic::Kind::Inv(1)], &GateSize { wn: 4000, wp: 8000, l: 1000 })?,
        gates("tc_nand2", &[logic::Kind::Nand2], &GateSize::DEFAULT)?,
        gates("tc_nand3", &[logic::Kind::Nand3], &GateSize::DEFAULT)?,
        gates("tc_nor2", &[logic::Kind::Nor2], &GateSize::DEFAULT)?,
        gates("tc_gate_row", &GATE_ROW, &GateSize::DEFAULT)?,
        latch("tc_latch", &GateSize::DEFAULT)?,
        latch("tc_latch_small", &GateSize { wn: 500, wp: 500, l: HV_NMOS_LMIN })?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_rom_patterns_hold_both_values_in_every_row_and_column() {
        for (text, rows, columns) in [(ROM_PATTERN_4X4, 4, 4), (ROM_PATTERN_3X2, 3, 2)] {
            let pattern = Pattern::parse("tc_rom", text).unwrap();
            assert_eq!((pattern.rows(), pattern.columns()), (rows, columns));
            for r in 0..rows {
                let ones = (0..columns).filter(|&c| pattern.bit(r, c)).count();
                assert!(ones > 0 && ones < columns, "row {r} of {text:?}");
            }
            for c in 0..columns {
                let ones = (0..rows).filter(|&r| pattern.bit(r, c)).count();
                assert!(ones > 0 && ones < rows, "column {c} of {text:?}");
            }
        }
    }

    #[test]
    fn the_rom_cell_guards_every_row_inside_its_ring() {
        let cell = rom("tc_rom4x4", ROM_PATTERN_4X4, 1000).unwrap();
        let guard = &cell.instances.iter().find(|i| i.name == "ring").unwrap().cell;
        let hole = crate::geometry::bounds(&guard.flat_layer(crate::tech::ACTIV)).unwrap().grow(-BAND);
        let Guarded::Mos { members, model, .. } = &cell.flat_guarded()[0] else { panic!("no MOS group") };
        assert_eq!(*model, Model::HvNmos);
        assert_eq!(members.len(), 4);
        assert!(members.iter().all(|m| hole.contains(m)), "{members:?} against {hole}");
        assert_eq!(cell.pins.len(), 9);
    }

    #[test]
    fn each_precharge_cell_guards_its_row_and_pins_every_port() {
        for (bit_w, columns, size) in [(500, 2, (500, HV_PMOS_LMIN, 1)), (1000, 4, (3000, 450, 3)), (1000, 9, (2000, 450, 2))] {
            let cell = precharge_row(bit_w, columns, size).unwrap();
            let guard = &cell.instances.iter().find(|i| i.name == "ring").unwrap().cell;
            let hole = crate::geometry::bounds(&guard.flat_layer(crate::tech::ACTIV)).unwrap().grow(-BAND);
            let Guarded::Mos { members, model, .. } = &cell.flat_guarded()[0] else { panic!("no MOS group") };
            assert_eq!((*model, members.len()), (Model::HvPmos, 1));
            assert!(hole.contains(&members[0]), "{} against {hole}", members[0]);
            let pins: Vec<_> = cell.pins.iter().map(|p| p.port.as_str()).collect();
            let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(pins.len(), columns + 2);
            assert!(ports.iter().all(|p| pins.contains(p)), "{ports:?} against {pins:?}");
        }
    }

    #[test]
    fn a_bad_rom_pattern_names_the_cell() {
        assert_eq!(rom("tc_rom", "10\n101", 1000).unwrap_err(), "tc_rom: row 1 of the pattern has 3 bits where row 0 has 2");
    }

    const SPEC: &str = include_str!("../../spec.toml");

    fn with(from: &str, to: &str) -> Result<Rc<Cell>, String> {
        assert!(SPEC.contains(from), "the committed spec.toml has no {from}");
        cap_bank(&Spec::parse(&SPEC.replacen(from, to, 1)).unwrap())
    }

    #[test]
    fn the_bank_takes_its_groups_from_the_spec() {
        let cell = cap_bank(&Spec::parse(SPEC).unwrap()).unwrap();
        let array = &cell.instances[0].cell;
        assert_eq!(array.name, "cmim_u18805_7x4_1_2_4_8_13");
        let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["top", "b0", "b1", "b2", "b3", "vss"]);
        let pins: Vec<_> = cell.pins.iter().map(|p| (p.port.as_str(), p.metal)).collect();
        assert_eq!(pins, [("top", TOPMETAL1), ("b0", METAL4), ("b1", METAL4), ("b2", METAL4), ("b3", METAL4), ("vss", METAL4)]);
    }

    #[test]
    fn a_bank_that_the_unit_does_not_fit_fails() {
        let odd = with("c_min_pf = 6.933333", "c_min_pf = 7.2").unwrap_err();
        assert!(odd.contains("not a whole number"), "{odd}");
        let other = with("c_max_pf = 14.933333", "c_max_pf = 14.433333").unwrap_err();
        assert!(other.contains("holds 13.867 units of 0.5000 pF") || other.contains("a unit of 0.5000 pF needs a side of"), "{other}");
    }

    #[test]
    fn grids_near_a_square() {
        assert_eq!(near_square("t", 30), Ok((6, 5)));
        assert_eq!(near_square("t", 36), Ok((6, 6)));
        assert_eq!(near_square("t", 8), Ok((4, 2)));
        assert!(near_square("t", 31).unwrap_err().contains("31 units make no grid"));
        assert!(near_square("t", 0).is_err());
    }
}
