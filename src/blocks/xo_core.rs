//! The oscillator core: the amplifier, its bias and a load bank on each crystal pin, joined by a bus of
//! Metal5 lines above them.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{snap_down, snap_up, Nm, Place, Rect};
use crate::primitives::wiring::{cut_array, via_array};
use crate::spec::Spec;
use crate::tech::*;

use super::{bias, cl_bank, pins, xo_amp, Placed};

pub const PORTS: [(&str, Direction); 10] = [
    ("vdd", Direction::Supply),
    ("vss", Direction::Supply),
    ("en", Direction::Input),
    ("code0", Direction::Input),
    ("code1", Direction::Input),
    ("code2", Direction::Input),
    ("code3", Direction::Input),
    ("xi", Direction::InOut),
    ("xo", Direction::InOut),
    ("ibias", Direction::InOut),
];

/// Clear space between the outlines of neighbouring blocks.
const BLOCK_GAP: Nm = 5000;
/// From the highest block to the lowest bus line.
const BUS_GAP: Nm = 3000;
/// Metal5 bus lines, bottom to top, with their widths.
const BUS: [(&str, Nm); 8] = [("vss", 20000), ("vdd", 5000), ("en", 1000), ("code0", 1000), ("code1", 1000), ("code2", 1000), ("code3", 1000), ("ibias", 1000)];
/// Between bus lines, Mn.f beside the wide supply lines and kept for all.
const BUS_SPACE: Nm = MN_WIDEST_SPACE;
/// The bus reaches this far beyond the outermost pin it joins.
const BUS_END: Nm = 2000;
const PIN_LENGTH: Nm = 2000;
/// TopMetal2 of the crystal pins, under TM2.bR's wide width.
const CRYSTAL_WIDTH: Nm = 4000;
const CRYSTAL_SPACE: Nm = 3000;
const TOPVIA1_IN_METAL5: Nm = 100; // TV1.c

pub fn build(spec: &Spec) -> Result<Rc<Cell>, String> {
    let mut cell = Cell::new("xo_core");
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }
    let amp = xo_amp::build(&xo_amp::Sizes::default())?;
    let reference = bias::build(&bias::Sizes::default())?;
    let bank = cl_bank::build(spec, &cl_bank::Sizes::default())?;

    // blocks left to right on one baseline
    let codes = [("code0", "code0"), ("code1", "code1"), ("code2", "code2"), ("code3", "code3")];
    let bank_map = |top: &'static str| {
        let mut map = vec![("vdd", "vdd"), ("vss", "vss"), ("en", "en"), ("top", top)];
        map.extend(codes);
        map
    };
    let blocks: Vec<(&str, Rc<Cell>, Vec<(&str, &str)>)> = vec![
        ("bank_xi", Rc::clone(&bank), bank_map("xi")),
        ("amp", amp, vec![("vdd", "vdd"), ("vss", "vss"), ("en", "en"), ("ibias", "ibias"), ("xi", "xi"), ("xo", "xo")]),
        ("bias", reference, vec![("vdd", "vdd"), ("vss", "vss"), ("en", "en"), ("ibias", "ibias")]),
        ("bank_xo", bank, bank_map("xo")),
    ];
    let mut x = 0;
    let mut placed = Vec::new();
    for (name, block, map) in &blocks {
        let bbox = block.bbox();
        placed.push(cell.place_named(name, block, Place::at(x - bbox.x0, -bbox.y0), map));
        x += snap_up(bbox.width()) + BLOCK_GAP;
    }
    let top = blocks.iter().map(|(_, b, _)| b.bbox().height()).max().unwrap_or(0);

    // bus lines above the blocks, each pin's Metal4 carried up to its line
    let found: Vec<Placed> = placed.iter().flat_map(|&i| pins(&cell, i)).collect();
    let mut y = snap_up(top + BUS_GAP);
    for (net, line_width) in BUS {
        let line = Rect::new(0, y, 0, y + line_width);
        let joined: Vec<&Placed> = found.iter().filter(|p| p.net == net).collect();
        if joined.is_empty() {
            return Err(format!("xo_core: no block has a pin on {net}"));
        }
        let mut x0 = Nm::MAX;
        let mut x1 = Nm::MIN;
        for pin in joined {
            if pin.layer != METAL4 {
                return Err(format!("xo_core: a pin of {net} lies on {:?}, not on Metal4", pin.layer));
            }
            cell.add(METAL4, Rect::new(pin.rect.x0, pin.rect.y0, pin.rect.x1, line.y1));
            if via_array(&mut cell, VIA4, Rect::new(pin.rect.x0, line.y0, pin.rect.x1, line.y1).grow(-VIA_ENDCAP)) == 0 {
                return Err(format!("xo_core: a pin of {net} is too narrow for a Via4"));
            }
            x0 = x0.min(pin.rect.x0);
            x1 = x1.max(pin.rect.x1);
        }
        let start = if cell.has_port(net) { -BUS_END } else { x0 - BUS_END };
        let line = Rect::new(start, line.y0, x1 + BUS_END, line.y1);
        cell.add(METAL5, line);
        if cell.has_port(net) {
            cell.pin(net, METAL5, Rect::new(line.x0, line.y0, line.x0 + PIN_LENGTH, line.y1));
        }
        y = line.y1 + BUS_SPACE;
    }

    // crystal pins: each amplifier pin carried up beyond the bus, then on TopMetal2 to its bank's top
    let mut level = y + BUS_GAP;
    for (net, bank) in [("xi", placed[0]), ("xo", placed[3])] {
        let from = found.iter().find(|p| p.net == net && p.layer == METAL4).ok_or_else(|| format!("xo_core: the amplifier has no Metal4 pin on {net}"))?;
        let to = pins(&cell, bank).into_iter().find(|p| p.net == net && p.layer == TOPMETAL2).ok_or_else(|| format!("xo_core: the bank on {net} has no TopMetal2 pin"))?;
        let joint = Rect::new(from.rect.x0, level, from.rect.x1, level + CRYSTAL_WIDTH);
        cell.add(METAL4, Rect::new(from.rect.x0, from.rect.y0, from.rect.x1, joint.y1));
        let pad = up_to_topmetal2(&mut cell, joint)?;
        let centre = snap_down(to.rect.centre().x);
        let drop = Rect::new(centre - CRYSTAL_WIDTH / 2, to.rect.y0, centre + CRYSTAL_WIDTH / 2, joint.y1);
        let run = Rect::new(pad.x0.min(drop.x0), joint.y0, pad.x1.max(drop.x1), joint.y1);
        cell.add(TOPMETAL2, drop);
        cell.add(TOPMETAL2, run);
        let end = if drop.x0 < pad.x0 { run.x0 } else { run.x1 - PIN_LENGTH };
        cell.pin(net, TOPMETAL2, Rect::new(end, run.y0, end + PIN_LENGTH, run.y1));
        level = joint.y1 + CRYSTAL_SPACE;
    }
    Ok(Rc::new(cell))
}

/// Via4, TopVia1 and TopVia2 over `joint`, the upper end of a Metal4 line, with pads of Metal5 and
/// TopMetal1 between them. Returns the TopMetal1 pad, which the TopMetal2 above must cover.
fn up_to_topmetal2(cell: &mut Cell, joint: Rect) -> Result<Rect, String> {
    let pad = joint.grow_xy((CRYSTAL_WIDTH - joint.width()).max(0) / 2, 0);
    cell.add(METAL5, joint);
    cell.add(TOPMETAL1, pad);
    let drawn = [
        via_array(cell, VIA4, joint.grow(-VIA_ENDCAP)),
        cut_array(cell, TOPVIA1, TOPVIA_SIZE, TOPVIA_SPACE, joint.grow_xy(-TOPVIA1_IN_METAL5, -TM1_OVER_TOPVIA)),
        cut_array(cell, TOPVIA2, TOPVIA2_SIZE, TOPVIA2_SPACE, pad.grow(-TM1_OVER_TOPVIA2.max(TM2_OVER_TOPVIA2))),
    ];
    if drawn.contains(&0) {
        return Err(format!("xo_core: no room for the vias up to TopMetal2 in {joint}"));
    }
    Ok(pad)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn core() -> Rc<Cell> {
        build(&Spec::parse(include_str!("../../spec.toml")).unwrap()).unwrap()
    }

    #[test]
    fn the_ports_are_those_of_the_core() {
        let names: Vec<_> = core().ports.iter().map(|p| p.name.clone()).collect();
        assert_eq!(names, ["vdd", "vss", "en", "code0", "code1", "code2", "code3", "xi", "xo", "ibias"]);
    }

    #[test]
    fn each_bank_sits_on_its_own_crystal_pin() {
        let cell = core();
        for (instance, node) in [("bank_xi", "xi"), ("bank_xo", "xo")] {
            let inst = cell.instances.iter().find(|i| i.name == instance).unwrap();
            let top = inst.cell.ports.iter().position(|p| p.name == "top").unwrap();
            assert_eq!(inst.nets[top], node);
        }
        let amp = cell.instances.iter().find(|i| i.name == "amp").unwrap();
        let bias = cell.instances.iter().find(|i| i.name == "bias").unwrap();
        let net = |inst: &crate::cell::Instance, port: &str| inst.nets[inst.cell.ports.iter().position(|p| p.name == port).unwrap()].clone();
        assert_eq!(net(amp, "ibias"), "ibias");
        assert_eq!(net(bias, "ibias"), "ibias");
    }

    #[test]
    fn every_port_has_a_pin_and_the_crystal_pins_are_on_topmetal2() {
        let cell = core();
        for port in &cell.ports {
            let pin = cell.pins.iter().find(|p| p.port == port.name).unwrap_or_else(|| panic!("no pin for {}", port.name));
            let wanted = if port.name.starts_with('x') { TOPMETAL2 } else { METAL5 };
            assert_eq!(pin.metal, wanted, "{}", port.name);
        }
    }

    #[test]
    fn the_groups_of_the_two_banks_stay_apart() {
        let groups: Vec<String> = core()
            .flat_guarded()
            .into_iter()
            .map(|g| match g {
                crate::cell::Guarded::Mos { group, .. } | crate::cell::Guarded::Caps { group, .. } => group,
            })
            .collect();
        assert!(groups.iter().any(|g| g.starts_with("bank_xi/")) && groups.iter().any(|g| g.starts_with("bank_xo/")));
        let mut unique = groups.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), groups.len());
    }
}
