//! The central block: trim_rom, the sequencer, amp_detect and xo_core laid out whole. The logic sits left
//! of the core inside a substrate ring and an n-well moat, the detector above it, and a channel of
//! Metal4 trunks at the far left joins them all through Metal5 lines. The crystal pins leave at the top on
//! TopMetal2, away from the logic.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{snap_down, snap_up, Nm, Place, Rect};
use crate::primitives::guard::{around, moat, Ring, BAND, RING_CLEARANCE};
use crate::primitives::wiring::{cut_array, via_array, via_stack, PAD};
use crate::spec::Spec;
use crate::tech::*;

use super::{amp_detect, pins, sequencer, trim_rom, xo_core, Placed, GROUP_GAP};

const NAME: &str = "xo_top";

pub const PORTS: [(&str, Direction); 14] = [
    ("vdd", Direction::Supply),
    ("vss", Direction::Supply),
    ("en", Direction::Input),
    ("sel0", Direction::Input),
    ("sel1", Direction::Input),
    ("sel2", Direction::Input),
    ("xi", Direction::InOut),
    ("xo", Direction::InOut),
    ("ready", Direction::Output),
    ("trim_err", Direction::Output),
    ("code0", Direction::Output),
    ("code1", Direction::Output),
    ("code2", Direction::Output),
    ("code3", Direction::Output),
];

/// Clear space between the outlines of neighbouring blocks, rings and the channel.
const BLOCK_GAP: Nm = 5000;
/// Between the two logic blocks stacked in their ring.
const LOGIC_GAP: Nm = 3000;
/// Metal5 lines from the pins of the logic and the detector to their trunks.
const LINE: Nm = 300;
const SUPPLY_LINE: Nm = 600;
/// Metal4 trunks of the channel.
const TRUNK: Nm = 400;
const SUPPLY_TRUNK: Nm = 2000;
const TRUNK_END: Nm = 1000;
const PIN_LENGTH: Nm = 2000;
/// TopMetal2 of the crystal lines, as in xo_core, and the Metal5 and Metal4 joint under the detector's
/// xi line.
const CRYSTAL_WIDTH: Nm = 4000;
const TOPVIA1_IN_METAL5: Nm = 100; // TV1.c
/// Between the top of the xi joint and the lowest shape of the detector.
const JOINT_SPACE: Nm = 1500;
/// The least distance from the crystal wiring of this cell to the logic's moat and to the channel.
pub const CRYSTAL_KEEP: Nm = 20_000;

fn pin_of(cell: &Cell, instance: usize, net: &str, layer: Layer) -> Result<Rect, String> {
    pins(cell, instance)
        .into_iter()
        .find(|p| p.net == net && p.layer == layer)
        .map(|p| p.rect)
        .ok_or_else(|| format!("{NAME}: {} has no pin on {net} on {layer:?}", cell.instances[instance].name))
}

/// Metal5 lines and their nets, checked against each other as they are drawn.
struct Lines {
    drawn: Vec<(String, Rect)>,
}

impl Lines {
    fn add(&mut self, cell: &mut Cell, net: &str, line: Rect) -> Result<(), String> {
        let space = if line.height() > 10_000 { MN_WIDEST_SPACE } else { MN_WIDE_SPACE };
        for (other, rect) in &self.drawn {
            let apart = if rect.height() > 10_000 { MN_WIDEST_SPACE } else { space };
            if other != net && rect.grow(apart).overlaps(&line) {
                return Err(format!("{NAME}: the Metal5 lines of {net} and {other} meet near y = {} nm", line.y0));
            }
        }
        cell.add(METAL5, line);
        self.drawn.push((net.to_string(), line));
        Ok(())
    }
}

/// The channel: one Metal4 trunk for each net, left to right from `left`, each spanning the lines that
/// reach it.
struct Trunks {
    trunks: Vec<(String, Nm, Nm)>,
    spans: Vec<(Nm, Nm)>,
}

impl Trunks {
    fn new(nets: &[(&str, Nm)], left: Nm) -> Trunks {
        let mut x = left;
        let mut trunks = Vec::new();
        for (net, width) in nets {
            trunks.push((net.to_string(), x, x + width));
            x += width + MN_WIDE_SPACE;
        }
        let spans = vec![(Nm::MAX, Nm::MIN); trunks.len()];
        Trunks { trunks, spans }
    }

    fn find(&self, net: &str) -> Result<usize, String> {
        self.trunks.iter().position(|t| t.0 == net).ok_or_else(|| format!("{NAME}: the channel has no trunk for {net}"))
    }

    /// The x range of a net's trunk, which is stretched to cover `y0` to `y1`.
    fn reach(&mut self, net: &str, y0: Nm, y1: Nm) -> Result<(Nm, Nm), String> {
        let k = self.find(net)?;
        let span = &mut self.spans[k];
        *span = (span.0.min(y0), span.1.max(y1));
        Ok((self.trunks[k].1, self.trunks[k].2))
    }
}

/// A Metal5 line from a Metal4 pin of a block leftwards to the trunk of its net, with Via4 on both.
fn join_pin(cell: &mut Cell, lines: &mut Lines, trunks: &mut Trunks, pin: &Placed) -> Result<(), String> {
    if pin.layer != METAL4 {
        return Err(format!("{NAME}: a pin of {} lies on {:?}, not on Metal4", pin.net, pin.layer));
    }
    let supply = pin.net == "vdd" || pin.net == "vss";
    let width = if supply { SUPPLY_LINE.min(pin.rect.height()) } else { LINE };
    let centre = snap_down(pin.rect.centre().y);
    let (y0, y1) = (centre - width / 2, centre - width / 2 + width);
    let (t0, t1) = trunks.reach(&pin.net, y0, y1)?;
    lines.add(cell, &pin.net, Rect::new(t0, y0, pin.rect.x1, y1))?;
    for over in [Rect::new(pin.rect.x0, y0, pin.rect.x1, y1), Rect::new(t0, y0, t1, y1)] {
        if via_array(cell, VIA4, over.grow(-VIA_ENDCAP)) == 0 {
            return Err(format!("{NAME}: no room for a Via4 on {} at y = {y0} nm", pin.net));
        }
    }
    Ok(())
}

pub fn build(spec: &Spec) -> Result<Rc<Cell>, String> {
    let mut cell = Cell::new(NAME);
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }
    let core = xo_core::build(spec)?;
    let detector = amp_detect::build(&amp_detect::Sizes::default())?;
    let rom = trim_rom::build(spec, &trim_rom::Sizes::default())?;
    let logic = sequencer::build(&sequencer::Sizes::default())?;

    // the core at the origin
    let codes = [("code0", "code0"), ("code1", "code1"), ("code2", "code2"), ("code3", "code3")];
    let mut map = vec![("vdd", "vdd"), ("vss", "vss"), ("en", "en_core"), ("xi", "xi"), ("xo", "xo"), ("ibias", "ibias")];
    map.extend(codes);
    let core_at = cell.place_named("core", &core, Place::at(0, 0), &map);
    let core_box = core.bbox();
    let bus_floor = pins(&cell, core_at).iter().filter(|p| p.layer == METAL5).map(|p| p.rect.y0).min().ok_or("xo_core has no Metal5 pin")?;
    let xi_run = pin_of(&cell, core_at, "xi", TOPMETAL2)?;
    let xo_run = pin_of(&cell, core_at, "xo", TOPMETAL2)?;

    // the logic left of the core and under its bus: the ROM below the sequencer, both flush right
    let rom_box = rom.outline.unwrap_or_else(|| rom.bbox());
    let seq_box = logic.outline.unwrap_or_else(|| logic.bbox());
    let right = core_box.x0 - BLOCK_GAP - GUARD;
    let top = bus_floor - BLOCK_GAP - GUARD;
    let seq_at = Place::at(right - seq_box.x1, top - seq_box.y1);
    let seq_bottom = top - seq_box.height();
    let rom_at = Place::at(right - rom_box.x1, seq_bottom - LOGIC_GAP - rom_box.y1);
    let seq_index = cell.place_named(
        "seq",
        &logic,
        seq_at,
        &[
            ("vdd", "vdd"),
            ("vss", "vss"),
            ("en", "en"),
            ("done", "done"),
            ("q0", "q0"),
            ("q1", "q1"),
            ("q2", "q2"),
            ("q3", "q3"),
            ("q4", "q4"),
            ("q5", "q5"),
            ("q6", "q6"),
            ("q7", "q7"),
            ("det", "det"),
            ("en_rom", "en_rom"),
            ("en_core", "en_core"),
            ("code0", "code0"),
            ("code1", "code1"),
            ("code2", "code2"),
            ("code3", "code3"),
            ("trim_err", "trim_err"),
            ("ready", "ready"),
        ],
    );
    let rom_index = cell.place_named(
        "rom",
        &rom,
        rom_at,
        &[
            ("vdd", "vdd"),
            ("vss", "vss"),
            ("en", "en_rom"),
            ("sel0", "sel0"),
            ("sel1", "sel1"),
            ("sel2", "sel2"),
            ("q0", "q0"),
            ("q1", "q1"),
            ("q2", "q2"),
            ("q3", "q3"),
            ("q4", "q4"),
            ("q5", "q5"),
            ("q6", "q6"),
            ("q7", "q7"),
            ("done", "done"),
        ],
    );
    let contents = rom_at.rect(&rom_box).union(&seq_at.rect(&seq_box));
    let (ring, inside) = around("xo_top_logic_ring", Ring::Substrate, contents, false)?;
    cell.place_named("logic_ring", &ring, Place::at(0, 0), &[("tie", "vss")]);
    let ring_outer = inside.grow(BAND);
    let (moat_cell, moat_outer) = moat("xo_top_logic_moat", ring_outer, GROUP_GAP)?;
    cell.place_named("logic_moat", &moat_cell, Place::at(0, 0), &[("tie", "vdd")]);

    // the detector above the logic, clear of the xi line that reaches it
    let det_box = detector.outline.unwrap_or_else(|| detector.bbox());
    let det_floor = xi_run.y1 + JOINT_SPACE;
    let det_at = Place::at(snap_down(core_box.x0 - BLOCK_GAP - det_box.x1), snap_up(det_floor - det_box.y0));
    let det_index = cell.place_named("detect", &detector, det_at, &[("vdd", "vdd"), ("vss", "vss"), ("xi", "xi"), ("ibias", "ibias"), ("det", "det")]);
    let det_top = det_at.rect(&det_box).y1;

    // the channel left of the moat and the detector; det runs between the supplies, since beside en_core
    // its rise kicked det to a quarter of the supply, and the mirror gate has only vdd beside it
    let nets: [(&str, Nm); 25] = [
        ("en", TRUNK),
        ("sel0", TRUNK),
        ("sel1", TRUNK),
        ("sel2", TRUNK),
        ("ready", TRUNK),
        ("trim_err", TRUNK),
        ("code0", TRUNK),
        ("code1", TRUNK),
        ("code2", TRUNK),
        ("code3", TRUNK),
        ("en_rom", TRUNK),
        ("done", TRUNK),
        ("q0", TRUNK),
        ("q1", TRUNK),
        ("q2", TRUNK),
        ("q3", TRUNK),
        ("q4", TRUNK),
        ("q5", TRUNK),
        ("q6", TRUNK),
        ("q7", TRUNK),
        ("en_core", TRUNK),
        ("vss", SUPPLY_TRUNK),
        ("det", TRUNK),
        ("vdd", SUPPLY_TRUNK),
        ("ibias", TRUNK),
    ];
    let channel_width: Nm = nets.iter().map(|(_, w)| w + MN_WIDE_SPACE).sum();
    let leftmost = moat_outer.x0.min(det_at.rect(&det_box).x0) - BLOCK_GAP;
    let left = snap_down(leftmost - channel_width);
    let mut trunks = Trunks::new(&nets, left);
    let mut lines = Lines { drawn: Vec::new() };

    // the ties of the ring and the moat, from their lower bands
    for (net, band) in [("vss", Rect::new(inside.x0 - BAND, inside.y0 - BAND, inside.x1 + BAND, inside.y0)), ("vdd", Rect::new(moat_outer.x0, moat_outer.y0, moat_outer.x1, moat_outer.y0 + BAND))] {
        let (x, y) = (snap_down(band.x0 + TIE_INSET), snap_down(band.centre().y));
        via_stack(&mut cell, x, y, 1, METAL1, METAL4);
        let pad = Rect::new(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2);
        cell.add(METAL4, pad);
        join_pin(&mut cell, &mut lines, &mut trunks, &Placed { net: net.into(), layer: METAL4, rect: pad })?;
    }

    // the pins of the logic and the detector
    for index in [rom_index, seq_index, det_index] {
        for pin in pins(&cell, index) {
            if index == det_index && pin.net == "xi" {
                continue;
            }
            join_pin(&mut cell, &mut lines, &mut trunks, &pin)?;
        }
    }

    // the core's bus lines carried left to their trunks, and the supplies on to the left edge
    let edge = left - BLOCK_GAP;
    for pin in pins(&cell, core_at).into_iter().filter(|p| p.layer == METAL5) {
        let (t0, t1) = trunks.reach(&pin.net, pin.rect.y0, pin.rect.y1)?;
        let supply = pin.net == "vdd" || pin.net == "vss";
        let start = if supply { edge } else { t0 };
        lines.add(&mut cell, &pin.net, Rect::new(start, pin.rect.y0, pin.rect.x1, pin.rect.y1))?;
        if via_array(&mut cell, VIA4, Rect::new(t0, pin.rect.y0, t1, pin.rect.y1).grow(-VIA_ENDCAP)) == 0 {
            return Err(format!("{NAME}: no room for a Via4 on the trunk of {}", pin.net));
        }
        if supply {
            cell.pin(&pin.net, METAL5, Rect::new(edge, pin.rect.y0, edge + PIN_LENGTH, pin.rect.y1));
        }
    }

    // the trunks, the ports among them reaching down to the lower edge
    let floor = snap_down(moat_outer.y0 - BLOCK_GAP);
    for (k, (net, x0, x1)) in trunks.trunks.iter().enumerate() {
        let (y0, y1) = trunks.spans[k];
        if y0 > y1 {
            return Err(format!("{NAME}: the trunk of {net} joins nothing"));
        }
        let port = cell.has_port(net) && net != "vdd" && net != "vss";
        let bottom = if port { floor } else { y0 - TRUNK_END };
        cell.add(METAL4, Rect::new(*x0, bottom, *x1, y1 + TRUNK_END));
        if port {
            cell.pin(net, METAL4, Rect::new(*x0, floor, *x1, floor + PIN_LENGTH));
        }
    }

    // the detector's xi: TopMetal2 from the core's xi line left to a joint under the detector's pin
    let det_xi = pin_of(&cell, det_index, "xi", METAL4)?;
    let centre = snap_down(det_xi.centre().x);
    let joint = Rect::new(centre - CRYSTAL_WIDTH / 2, xi_run.y0, centre + CRYSTAL_WIDTH / 2, xi_run.y0 + CRYSTAL_WIDTH);
    cell.add(METAL4, joint);
    cell.add(METAL4, Rect::new(det_xi.x0, joint.y0, det_xi.x1, det_xi.y1));
    cell.add(METAL5, joint);
    cell.add(TOPMETAL1, joint);
    cell.add(TOPMETAL2, Rect::new(joint.x0, xi_run.y0, xi_run.x1, xi_run.y0 + CRYSTAL_WIDTH));
    let drawn = [
        via_array(&mut cell, VIA4, joint.grow(-VIA_ENDCAP)),
        cut_array(&mut cell, TOPVIA1, TOPVIA_SIZE, TOPVIA_SPACE, joint.grow(-TM1_OVER_TOPVIA.max(TOPVIA1_IN_METAL5))),
        cut_array(&mut cell, TOPVIA2, TOPVIA2_SIZE, TOPVIA2_SPACE, joint.grow(-TM1_OVER_TOPVIA2.max(TM2_OVER_TOPVIA2))),
    ];
    if drawn.contains(&0) {
        return Err(format!("{NAME}: no room for the vias of the detector's xi joint in {joint}"));
    }

    // the crystal pins carried up to the upper edge
    let ceiling = snap_up(det_top + BLOCK_GAP);
    for (net, run, right_end) in [("xi", xi_run, false), ("xo", xo_run, true)] {
        let x0 = if right_end { run.x1 - CRYSTAL_WIDTH } else { run.x0 };
        let rise = Rect::new(x0, run.y0, x0 + CRYSTAL_WIDTH, ceiling);
        cell.add(TOPMETAL2, rise);
        cell.pin(net, TOPMETAL2, Rect::new(rise.x0, ceiling - PIN_LENGTH, rise.x1, ceiling));
    }

    // the crystal wiring apart from the logic and its trunks
    let logic = [moat_outer.grow(NWELL_OVER_HV_TIE), Rect::new(left, floor, leftmost, ceiling)];
    for (what, layer) in [("TopMetal2", TOPMETAL2), ("TopMetal1", TOPMETAL1)] {
        for shape in cell.shapes.iter().filter(|s| s.layer == layer) {
            if logic.iter().any(|l| l.grow(CRYSTAL_KEEP).overlaps(&shape.rect)) {
                return Err(format!("{NAME}: the {what} of the crystal wiring at {} comes within {CRYSTAL_KEEP} nm of the logic", shape.rect));
            }
        }
    }

    let bbox = cell.bbox();
    cell.outline = Some(Rect::new(snap_down(bbox.x0), snap_down(bbox.y0), snap_up(bbox.x1), snap_up(bbox.y1)));
    Ok(Rc::new(cell))
}

/// From the contents of the logic to the outer edge of its moat's well: the ring's clearance and band,
/// the moat's space and band, and the well beyond the band.
const GUARD: Nm = RING_CLEARANCE + BAND + GROUP_GAP + BAND + NWELL_OVER_HV_TIE;
/// From the left end of a ring's lower band to the via stack of its tie.
const TIE_INSET: Nm = 1000;

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::probe::nets_of;

    fn top() -> Rc<Cell> {
        build(&Spec::parse(include_str!("../../spec.toml")).unwrap()).unwrap()
    }

    #[test]
    fn the_ports_come_in_order_each_pinned_at_its_edge() {
        let cell = top();
        let ports: Vec<_> = cell.ports.iter().map(|p| (p.name.as_str(), p.direction)).collect();
        assert_eq!(ports, PORTS);
        let outline = cell.outline.unwrap();
        assert!(outline.contains(&cell.bbox()));
        for (port, _) in PORTS {
            let found: Vec<_> = cell.pins.iter().filter(|p| p.port == port).collect();
            assert_eq!(found.len(), 1, "{port}");
            let (pin, rect) = (found[0], found[0].rect);
            match port {
                "xi" | "xo" => assert!(pin.metal == TOPMETAL2 && rect.y1 == outline.y1, "{port} {rect}"),
                "vdd" | "vss" => assert!(pin.metal == METAL5 && rect.x0 == outline.x0, "{port} {rect}"),
                _ => assert!(pin.metal == METAL4 && rect.y0 == outline.y0, "{port} {rect}"),
            }
        }
    }

    #[test]
    fn the_blocks_are_joined_as_the_sequence_needs() {
        let cell = top();
        assert_eq!(nets_of(&cell, "core", &["en", "xi", "xo", "ibias", "code3"]), ["en_core", "xi", "xo", "ibias", "code3"]);
        assert_eq!(nets_of(&cell, "rom", &["en", "sel2", "q7", "done"]), ["en_rom", "sel2", "q7", "done"]);
        assert_eq!(nets_of(&cell, "seq", &["en", "done", "det", "en_rom", "en_core", "code0", "ready"]), ["en", "done", "det", "en_rom", "en_core", "code0", "ready"]);
        assert_eq!(nets_of(&cell, "detect", &["xi", "ibias", "det"]), ["xi", "ibias", "det"]);
        assert_eq!(nets_of(&cell, "logic_ring", &["tie"]), ["vss"]);
        assert_eq!(nets_of(&cell, "logic_moat", &["tie"]), ["vdd"]);
    }

    #[test]
    fn the_logic_lies_inside_its_ring_and_moat_and_the_core_outside() {
        let cell = top();
        let placed = |name: &str| {
            let inst = cell.instances.iter().find(|i| i.name == name).unwrap();
            inst.place.rect(&inst.cell.bbox())
        };
        let (ring, moat) = (placed("logic_ring"), placed("logic_moat"));
        for logic in ["rom", "seq"] {
            let block = placed(logic);
            assert!(ring.grow(-BAND - RING_CLEARANCE + 5).contains(&block), "{logic} {block} {ring}");
        }
        assert!(moat.contains(&ring) && !moat.overlaps(&placed("core")) && !moat.overlaps(&placed("detect")));
    }

    #[test]
    fn the_crystal_wiring_keeps_its_distance_from_the_logic() {
        let cell = top();
        let placed = |name: &str| {
            let inst = cell.instances.iter().find(|i| i.name == name).unwrap();
            inst.place.rect(&inst.cell.bbox())
        };
        let moat = placed("logic_moat");
        let crystal: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == TOPMETAL2 || s.layer == TOPMETAL1).map(|s| s.rect).collect();
        assert!(crystal.len() >= 4);
        assert!(crystal.iter().all(|r| !moat.grow(CRYSTAL_KEEP).overlaps(r)));
    }

    #[test]
    fn nothing_but_the_joint_of_xi_lies_under_the_crystal_wiring_of_the_block() {
        let cell = top();
        let crystal: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == TOPMETAL2).map(|s| s.rect).collect();
        let joint = cell.shapes.iter().find(|s| s.layer == TOPMETAL1).unwrap().rect;
        let below = cell.flat_shapes().into_iter().filter(|s| [METAL1, METAL2, METAL3, METAL4, METAL5].contains(&s.layer) && !joint.contains(&s.rect));
        for shape in below {
            assert!(crystal.iter().all(|c| !c.overlaps(&shape.rect) || shape.rect.x0 >= joint.x0 && shape.rect.x1 <= joint.x1), "{:?} {}", shape.layer, shape.rect);
        }
    }

    #[test]
    fn two_nets_on_lines_too_close_fail_and_one_net_may_touch_itself() {
        let mut cell = Cell::new("lines");
        let mut lines = Lines { drawn: Vec::new() };
        lines.add(&mut cell, "a", Rect::new(0, 0, 10_000, 300)).unwrap();
        lines.add(&mut cell, "a", Rect::new(0, 400, 10_000, 700)).unwrap();
        lines.add(&mut cell, "b", Rect::new(0, 940, 10_000, 1240)).unwrap();
        let error = lines.add(&mut cell, "c", Rect::new(0, 1475, 10_000, 1775)).unwrap_err();
        assert_eq!(error, "xo_top: the Metal5 lines of c and b meet near y = 1475 nm");
        lines.add(&mut cell, "vss", Rect::new(0, 3000, 10_000, 23_000)).unwrap();
        let error = lines.add(&mut cell, "d", Rect::new(0, 23_500, 10_000, 23_800)).unwrap_err();
        assert_eq!(error, "xo_top: the Metal5 lines of d and vss meet near y = 23500 nm");
    }
}
