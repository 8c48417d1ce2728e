//! The load capacitor bank of one oscillator node. The fixed units and four binary groups of cap_cmim
//! face `top`. Each group's bottom plate reaches vss through an hv NMOS switch on its code bit, and a
//! divider of two equal rhigh serpentines from the tap node vh holds an off plate at mid-rail.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{snap_down, Nm, Place, Rect};
use crate::primitives::guard::{Ring, BAND};
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::serpentine::{Kind, Serpentine};
use crate::primitives::wiring::{cut_array, Channel, PAD, STUB};
use crate::spec::Spec;
use crate::tech::*;

use super::testcells::bank_array;
use super::{side_by_side, stack, Stacked, GROUP_GAP, RING_CLEARANCE};

/// The sizes of the bank, in nm.
#[derive(Clone, Debug)]
pub struct Sizes {
    /// Finger width and finger count of the switch of one unit. Group k has 2^k times the fingers, so
    /// that R_on C is the same in every group.
    pub switch: (Nm, usize),
    /// Each half of a plate's divider, between vh and the plate and between the plate and vss.
    pub divider: Serpentine,
    /// Finger width and finger count of the PMOS that feeds vh, and of each device of the en inverter.
    pub tap: (Nm, usize),
    pub inverter: (Nm, usize),
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes {
            switch: (7_500, 2),
            divider: Serpentine::for_resistance(Kind::Rhigh, 500, 29_300, 2.0e6),
            tap: (1_000, 2),
            inverter: (500, 2),
        }
    }
}

pub const PORTS: [(&str, Direction); 8] = [
    ("vdd", Direction::Supply),
    ("vss", Direction::Supply),
    ("en", Direction::Input),
    ("code0", Direction::Input),
    ("code1", Direction::Input),
    ("code2", Direction::Input),
    ("code3", Direction::Input),
    ("top", Direction::InOut),
];

const BITS: usize = 4;
/// Step from one divider half to the next. The stubs of neighbouring plates are then 0.7 um apart;
/// at the 0.24 um of Mn.e they would add about 25 fF between b2 and b3.
const DIVIDER_RISE: Nm = 1000;
/// Height of the TopMetal2 bar that carries top, under the width at which TM2.bR asks for 5 um.
const TOP_BAR: Nm = 4_000;

/// A line of cuts of one via layer along `area`, its long side, `pitch` apart and lined up with `at`.
fn via_line(cell: &mut Cell, layer: Layer, area: Rect, at: Nm, pitch: Nm, skip_at: bool) -> usize {
    let vertical = area.height() > area.width();
    let (from, to) = if vertical { (area.y0, area.y1 - VIA_SIZE) } else { (area.x0, area.x1 - VIA_SIZE) };
    let first = at - (at - from).div_euclid(pitch) * pitch;
    let mut drawn = 0;
    let mut p = first;
    while p <= to {
        if !(skip_at && p == at) {
            let rect = if vertical {
                let x = area.x0 + snap_down((area.width() - VIA_SIZE) / 2);
                Rect::new(x, p, x + VIA_SIZE, p + VIA_SIZE)
            } else {
                let y = area.y0 + snap_down((area.height() - VIA_SIZE) / 2);
                Rect::new(p, y, p + VIA_SIZE, y + VIA_SIZE)
            };
            cell.add(layer, rect);
            drawn += 1;
        }
        p += pitch;
    }
    drawn
}

/// Joins the drain and the source of a switch row to their trunks, the drain on a Metal3 bar and the
/// source on a Metal3 bar and a Metal4 plate. The row's own straps have one Via1 on each drain column
/// and one joint at the row's end, several ohms in series with a switch of a few tens of ohms, so every
/// drain column and the source strap get Metal2 over their whole length with a Via1 and a Via2 on each
/// via pitch.
fn power_bars(cell: &mut Cell, channel: &mut Channel, row: usize, drain: &str) -> Result<(), String> {
    let inst = &cell.instances[row];
    let who = format!("cl_bank: switch row {}", inst.name);
    let place = inst.place;
    let placed = |layer: Layer| -> Vec<Rect> { inst.cell.flat_layer(layer).iter().map(|r| place.rect(r)).collect() };
    let (metal1, joints) = (placed(METAL1), placed(VIA1));
    let gate = cell.terminal_of(row, "g").rect;
    let source = cell.terminal_of(row, "s").rect;
    let pitch = VIA_SIZE + VIA_SPACE;

    // the channel puts the gate's stub and its Metal2 pad on the centre of the gate strap
    let gate_y = snap_down(gate.centre().y);
    let bar_top = gate_y - STUB / 2 - MN_WIDE_SPACE;
    let m2_top = gate_y - PAD / 2 - MN_WIDE_SPACE;
    let mut columns = Vec::new();
    for joint in &joints {
        let strip = *metal1.iter().find(|m| m.contains(joint) && m.height() > m.width()).ok_or_else(|| format!("{who}: no drain column under the Via1 at {joint}"))?;
        columns.push((strip, joint.y0));
    }
    let (first, _) = *columns.first().ok_or_else(|| format!("{who}: the row has no drain column"))?;
    let (last, _) = *columns.last().expect("one column at least");
    let bar = Rect::new(first.x0, first.y0, last.x1, bar_top);
    if bar.y0 - source.y1 < MN_WIDE_SPACE || bar.height() < VIA_SIZE + 2 * VIA_ENDCAP {
        return Err(format!("{who}: fingers this narrow leave no room for the drain bar"));
    }
    let mut cuts = 0;
    for (strip, at) in columns {
        let strip = Rect::new(strip.x0, strip.y0, strip.x1, strip.y1.min(m2_top));
        cell.add(METAL2, strip);
        let reach = Rect::new(strip.x0, strip.y0 + VIA_ENDCAP, strip.x1, strip.y1 - VIA_ENDCAP);
        via_line(cell, VIA1, reach, at, pitch, true);
        cuts += via_line(cell, VIA2, reach, at, pitch, false);
    }
    if cuts == 0 {
        return Err(format!("{who}: no Via2 fits on the drain columns"));
    }
    channel.connect_bar(cell, drain, bar).map_err(|e| format!("{who}: {e}"))?;

    cell.add(METAL2, source);
    let along = Rect::new(source.x0 + VIA_ENDCAP, source.y0, source.x1 - VIA_ENDCAP, source.y1);
    via_line(cell, VIA1, along, along.x0, pitch, false);
    via_line(cell, VIA2, along, along.x0, pitch, false);
    let low = Rect::new(source.x0, source.y0 - MN_WIDE_SPACE, source.x1, source.y1);
    channel.connect_bar(cell, "vss", low).map_err(|e| format!("{who}: {e}"))?;

    // the Metal3 under the source is thin, so a Metal4 plate over the whole row carries its current
    // sideways to the vss trunk, which is the nearest and the only one it meets
    let centre = snap_down((source.y0 + source.y1) / 2) - VIA_SIZE / 2;
    let line = Rect::new(along.x0, centre, along.x1, centre + VIA_SIZE);
    via_line(cell, VIA3, line, along.x0, pitch, false);
    let (trunk_left, _) = channel.trunk_edges("vss")?;
    cell.add(METAL4, Rect::new(trunk_left, low.y0, source.x1, gate.y1));
    Ok(())
}

pub fn build(spec: &Spec, sizes: &Sizes) -> Result<Rc<Cell>, String> {
    let name = "cl_bank";
    if spec.bank.bits as usize != BITS {
        return Err(format!("{name}: the bank has code pins for {BITS} bits, not the {} of spec.toml", spec.bank.bits));
    }
    if sizes.divider.bars % 2 == 0 {
        return Err(format!("{name}: a divider half of {} bars has both ends at its foot; it needs an odd count", sizes.divider.bars));
    }
    let array = bank_array(name, spec)?.build()?;
    let mut cell = Cell::new(name);
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }

    let (nmos, pmos) = (Polarity::N, Polarity::P);
    let (finger_w, unit_fingers) = sizes.switch;
    let switches = (0..BITS).map(|k| Row::single(nmos, finger_w, nmos.lmin(), unit_fingers << k).build()).collect::<Result<Vec<_>, _>>()?;
    let (tap_w, tap_fingers) = sizes.tap;
    let tap = Row::single(pmos, tap_w, pmos.lmin(), tap_fingers).build()?;
    let (inverter_w, inverter_fingers) = sizes.inverter;
    let ninverter = Row::single(nmos, inverter_w, nmos.lmin(), inverter_fingers).build()?;
    let pinverter = Row::single(pmos, inverter_w, pmos.lmin(), inverter_fingers).build()?;
    let half = sizes.divider.build()?;

    // groups, bottom to top: PMOS, dividers, NMOS, then the array
    let pmos_group = stack(
        &mut cell,
        "cl_bank_p",
        Ring::NWell,
        0,
        &[
            ("mpt", tap, vec![("d", "vh"), ("g", "enb"), ("s", "vdd"), ("b", "vdd")]),
            ("mpi", pinverter, vec![("d", "enb"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
        ],
        "vdd",
        true,
        false,
    )?;
    let plates: Vec<String> = (0..BITS).map(|k| format!("b{k}")).collect();
    let codes: Vec<String> = (0..BITS).map(|k| format!("code{k}")).collect();
    let halves: Vec<(String, String)> = (0..BITS).map(|k| (format!("ru{k}"), format!("rd{k}"))).collect();
    // both halves end on their plate at the top, so that a plate's stub runs beside other plates and
    // not beside vh or vss, where it would gain tens of fF to ground over the length of the group
    let mut dividers: Vec<Stacked> = Vec::new();
    for (k, (upper, lower)) in halves.iter().enumerate() {
        dividers.push((upper.as_str(), Rc::clone(&half), vec![("a", "vh"), ("b", plates[k].as_str()), ("bn", "vss")]));
        dividers.push((lower.as_str(), Rc::clone(&half), vec![("a", "vss"), ("b", plates[k].as_str()), ("bn", "vss")]));
    }
    let divider_group = side_by_side(&mut cell, "cl_bank_r", Ring::Substrate, pmos_group.outer.y1 + GROUP_GAP, &dividers, "vss", false, DIVIDER_RISE)?;
    let switch_names: Vec<String> = (0..BITS).map(|k| format!("msw{k}")).collect();
    let mut nmos_rows: Vec<Stacked> = vec![("mni", ninverter, vec![("d", "enb"), ("g", "en"), ("s", "vss"), ("b", "vss")])];
    for (k, row) in switches.iter().enumerate() {
        nmos_rows.push((switch_names[k].as_str(), Rc::clone(row), vec![("d", plates[k].as_str()), ("g", codes[k].as_str()), ("s", "vss"), ("b", "vss")]));
    }
    let nmos_group = stack(&mut cell, "cl_bank_n", Ring::Substrate, divider_group.outer.y1 + GROUP_GAP, &nmos_rows, "vss", true, false)?;

    let left = -(RING_CLEARANCE + BAND);
    let span = array.bbox();
    let bank = cell.place_named(
        "bank",
        &array,
        Place::at(left - span.x0, nmos_group.outer.y1 + GROUP_GAP - span.y0),
        &[("top", "top"), ("b0", "b0"), ("b1", "b1"), ("b2", "b2"), ("b3", "b3"), ("vss", "vss")],
    );

    // trunks, the heavy ones nearest and wide enough for R_on C to stay alike
    let trunks = [
        ("vss", 8000),
        ("b3", 6000),
        ("b2", 3000),
        ("b1", 1500),
        ("b0", 800),
        ("code3", 600),
        ("code2", 600),
        ("code1", 600),
        ("code0", 600),
        ("en", 600),
        ("enb", 600),
        ("vh", 600),
        ("vdd", 1000),
    ];
    let mut channel = Channel::new(&trunks, left);
    let wire = |e: String| format!("{name}: {e}");

    let switch_rows = &nmos_group.rows[1..];
    for (k, &row) in switch_rows.iter().enumerate() {
        power_bars(&mut cell, &mut channel, row, &plates[k])?;
    }
    // every track of a plate meets its trunk, which is wider than the array's spine, and only the
    // lowest track of vss, so that the vss pin at the trunk's upper end stays near the switches
    for net in std::iter::once("vss").chain(plates.iter().map(|p| p.as_str())) {
        let mut tracks: Vec<Rect> = cell.terminals_of(bank, net).into_iter().filter(|t| t.layer == METAL3).map(|t| t.rect).collect();
        tracks.sort_by_key(|r| r.y0);
        if tracks.is_empty() {
            return Err(format!("{name}: the array has no track of {net}"));
        }
        let used = if net == "vss" { 1 } else { tracks.len() };
        for track in &tracks[..used] {
            channel.connect_bar(&mut cell, net, *track).map_err(wire)?;
        }
    }

    let mut joins: Vec<(usize, String, String)> = Vec::new();
    for (group, tie) in [(&pmos_group, "vdd"), (&divider_group, "vss"), (&nmos_group, "vss")] {
        joins.push((group.ring, "tie".into(), tie.into()));
        for &row in &group.rows {
            let inst = &cell.instances[row];
            let bars = switch_rows.contains(&row);
            for (port, net) in inst.cell.ports.iter().zip(&inst.nets) {
                let powered = bars && (port.name == "d" || port.name == "s");
                if !powered && !cell.terminals_of(row, &port.name).is_empty() {
                    joins.push((row, port.name.clone(), net.clone()));
                }
            }
        }
    }
    for (instance, port, net) in joins {
        let terminal = cell.terminal_of(instance, &port);
        channel.connect(&mut cell, &net, &terminal).map_err(wire)?;
    }
    channel.finish(&mut cell)?;

    // top rises from the TopMetal1 sheet, which the dummy ring closes in, to a TopMetal2 bar
    let sheet = cell.terminal_of(bank, "top").rect;
    let y = snap_down(sheet.centre().y);
    let right = cell.bbox().x1;
    let bar = Rect::new(sheet.x0, y - TOP_BAR / 2, right, y + TOP_BAR / 2);
    let landing = Rect::new(sheet.x0, bar.y0, sheet.x1, bar.y1).grow(-TM1_OVER_TOPVIA2.max(TM2_OVER_TOPVIA2));
    if cut_array(&mut cell, TOPVIA2, TOPVIA2_SIZE, TOPVIA2_SPACE, landing) == 0 {
        return Err(format!("{name}: no TopVia2 fits on the sheet"));
    }
    cell.pin("top", TOPMETAL2, bar);
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Guarded, Model, Size};

    const SPEC: &str = include_str!("../../spec.toml");

    /// The nets of a MOS row's instance by port, in the order d, g, s, b.
    fn nets(inst: &crate::cell::Instance) -> Vec<(&'static str, &str)> {
        ["d", "g", "s", "b"].into_iter().map(|port| (port, inst.nets[inst.cell.ports.iter().position(|p| p.name == port).unwrap()].as_str())).collect()
    }

    fn bank() -> Rc<Cell> {
        build(&Spec::parse(SPEC).unwrap(), &Sizes::default()).unwrap()
    }

    #[test]
    fn the_ports_come_in_the_order_of_the_core() {
        let cell = bank();
        let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["vdd", "vss", "en", "code0", "code1", "code2", "code3", "top"]);
        let pins: Vec<_> = cell.pins.iter().map(|p| (p.port.as_str(), p.metal)).collect();
        assert!(pins.contains(&("top", TOPMETAL2)), "{pins:?}");
        assert_eq!(pins.len(), 8, "{pins:?}");
        assert!(pins.iter().filter(|(p, _)| *p != "top").all(|(_, m)| *m == METAL4), "{pins:?}");
    }

    #[test]
    fn the_switches_scale_with_their_groups() {
        let cell = bank();
        let widths: Vec<Nm> = (0..BITS)
            .map(|k| {
                let inst = cell.instances.iter().find(|i| i.name == format!("msw{k}")).unwrap();
                let (plate, code) = (format!("b{k}"), format!("code{k}"));
                assert_eq!(nets(inst), [("d", plate.as_str()), ("g", code.as_str()), ("s", "vss"), ("b", "vss")]);
                match inst.cell.devices[0].size {
                    Size::Mos { w, .. } => w,
                    other => panic!("{other:?}"),
                }
            })
            .collect();
        assert_eq!(widths, [15_000, 30_000, 60_000, 120_000]);
    }

    #[test]
    fn each_plate_has_a_divider_of_two_equal_halves() {
        let cell = bank();
        for k in 0..BITS {
            let plate = format!("b{k}");
            let halves: Vec<_> = cell.instances.iter().filter(|i| i.cell.name.starts_with("serp_rhigh") && i.nets.contains(&plate)).collect();
            assert_eq!(halves.len(), 2, "{plate}");
            assert_eq!(halves[0].cell.name, halves[1].cell.name);
            let ends: Vec<_> = halves.iter().map(|i| (i.nets[0].as_str(), i.nets[1].as_str())).collect();
            assert_eq!(ends, [("vh", plate.as_str()), ("vss", plate.as_str())]);
        }
        let ohms = Sizes::default().divider.ohms();
        assert!((ohms - 2.0e6).abs() < 0.01e6, "{ohms}");
    }

    #[test]
    fn the_dividers_hold_few_rhigh_bars_beside_each_other() {
        let cell = bank();
        let halves: Vec<_> = cell.instances.iter().filter(|i| i.cell.name.starts_with("serp_rhigh")).collect();
        let bars: usize = halves.iter().map(|i| i.cell.devices.iter().filter(|d| d.model == Model::Rhigh).count()).sum();
        assert_eq!(bars, 168);
        let boxes: Vec<Rect> = halves.iter().map(|i| i.place.rect(&i.cell.bbox())).collect();
        for (left, right) in boxes.iter().zip(&boxes[1..]) {
            assert!(right.x0 >= left.x1 && right.y0 > left.y0, "{left} {right}");
        }
        let array = cell.instances.iter().find(|i| i.name == "bank").unwrap();
        let ring = cell.instances.iter().find(|i| i.name == "cl_bank_r_ring").unwrap();
        assert!(ring.place.rect(&ring.cell.bbox()).x1 <= array.place.rect(&array.cell.bbox()).x1);
    }

    #[test]
    fn only_the_tap_switch_reaches_vdd() {
        let cell = bank();
        let mut on_vdd: Vec<_> = cell.instances.iter().filter(|i| i.cell.devices.iter().any(|d| d.model == Model::HvPmos)).map(|i| (i.name.as_str(), nets(i))).collect();
        on_vdd.sort();
        assert_eq!(on_vdd[0], ("mpi", vec![("d", "enb"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]));
        assert_eq!(on_vdd[1], ("mpt", vec![("d", "vh"), ("g", "enb"), ("s", "vdd"), ("b", "vdd")]));
        let rest = cell.instances.iter().filter(|i| !i.name.starts_with("mp") && !i.name.ends_with("_ring"));
        for inst in rest {
            assert!(!inst.nets.iter().any(|n| n == "vdd"), "{} touches vdd", inst.name);
        }
    }

    #[test]
    fn the_groups_and_the_dummy_ring_are_guarded() {
        let cell = bank();
        let guarded = cell.flat_guarded();
        let mos: Vec<_> = guarded.iter().filter_map(|g| if let Guarded::Mos { group, model, members } = g { Some((group.as_str(), *model, members.len())) } else { None }).collect();
        assert_eq!(mos, [("cl_bank_p", Model::HvPmos, 2), ("cl_bank_n", Model::HvNmos, 5)]);
        assert!(guarded.iter().any(|g| matches!(g, Guarded::Caps { cols: 7, rows: 4, .. })));
    }

    #[test]
    fn top_rises_to_topmetal2_through_topvia2() {
        let cell = bank();
        let bar = cell.pins.iter().find(|p| p.port == "top").unwrap().rect;
        assert!(bar.height() < TM2_WIDE && bar.height() >= TM2_WIDTH);
        let vias = cell.flat_layer(TOPVIA2);
        assert!(vias.len() > 20, "{}", vias.len());
        assert!(vias.iter().all(|v| bar.grow(-TM2_OVER_TOPVIA2).contains(v)));
    }

    #[test]
    fn bad_sizes_name_the_cell_and_the_value() {
        let spec = Spec::parse(SPEC).unwrap();
        let mut sizes = Sizes::default();
        sizes.divider.bars = 150;
        assert_eq!(build(&spec, &sizes).unwrap_err(), "cl_bank: a divider half of 150 bars has both ends at its foot; it needs an odd count");
        let mut sizes = Sizes::default();
        sizes.switch = (495, 2);
        assert!(build(&spec, &sizes).unwrap_err().contains("finger width 495 nm"));
        let five = Spec::parse(&SPEC.replacen("bits = 4", "bits = 5", 1)).unwrap();
        let error = build(&five, &Sizes::default()).unwrap_err();
        assert_eq!(error, "cl_bank: the bank has code pins for 4 bits, not the 5 of spec.toml");
    }
}
