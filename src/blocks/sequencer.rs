//! The power-up sequencer between trim_rom and xo_core, with a power-on reset of its own.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{snap_down, snap_up, Nm, Rect};
use crate::primitives::guard::Ring;
use crate::primitives::logic::{self, GateSize, Kind};
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::serpentine::{Kind as Resistor, Serpentine};
use crate::primitives::wiring::Channel;
use crate::tiler::CODE_BITS;

use super::{band, join_groups, part, place_row, stack, taps_of, trunks, Part, BAND_MARGIN, GROUP_GAP, LEAD, ROW_SPACE};

/// The sizes that a sizing study changes, in nm.
#[derive(Clone, Debug)]
pub struct Sizes {
    /// Gates of the check, the code outputs and the control row.
    pub gate: GateSize,
    /// Gates of the reset and of the delay after done, long so that each stage is slow.
    pub slow: GateSize,
    /// Gates between done and the start of the core, an even number.
    pub delay_stages: usize,
    /// The reset's resistor from vdd to its capacitor, an odd number of bars.
    pub reset_r: Serpentine,
    /// Finger width, length and finger count of the reset's NMOS capacitor.
    pub reset_c: (Nm, Nm, usize),
    /// Width and length of the PMOS that pulls the capacitor to vdd once the reset releases.
    pub feedback: (Nm, Nm),
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes {
            gate: GateSize::DEFAULT,
            slow: GateSize { wn: 500, wp: 1000, l: 2000 },
            delay_stages: 6,
            reset_r: Serpentine { kind: Resistor::Rhigh, w: 500, l: 50_000, bars: 45 },
            reset_c: (20_000, 10_000, 4),
            feedback: (1000, 2000),
        }
    }
}

pub const PORTS: [(&str, Direction); 21] = [
    ("vdd", Direction::Supply),
    ("vss", Direction::Supply),
    ("en", Direction::Input),
    ("done", Direction::Input),
    ("q0", Direction::Input),
    ("q1", Direction::Input),
    ("q2", Direction::Input),
    ("q3", Direction::Input),
    ("q4", Direction::Input),
    ("q5", Direction::Input),
    ("q6", Direction::Input),
    ("q7", Direction::Input),
    ("det", Direction::Input),
    ("en_rom", Direction::Output),
    ("en_core", Direction::Output),
    ("code0", Direction::Output),
    ("code1", Direction::Output),
    ("code2", Direction::Output),
    ("code3", Direction::Output),
    ("trim_err", Direction::Output),
    ("ready", Direction::Output),
];

const NAME: &str = "sequencer";

fn check(sizes: &Sizes) -> Result<(), String> {
    if sizes.delay_stages < 2 || sizes.delay_stages % 2 != 0 {
        return Err(format!("{NAME}: {} delay stages must be an even number of at least 2", sizes.delay_stages));
    }
    if sizes.reset_r.bars % 2 == 0 {
        return Err(format!("{NAME}: the reset resistor has {} bars, where an odd number puts its ends at opposite edges", sizes.reset_r.bars));
    }
    if sizes.reset_r.kind != Resistor::Rhigh {
        return Err(format!("{NAME}: the reset resistor is {}, where its sizing takes rhigh", sizes.reset_r.kind.name()));
    }
    Ok(())
}

fn gate(kind: Kind, size: &GateSize) -> Result<Rc<Cell>, String> {
    logic::build(kind, size).map_err(|e| format!("{NAME}: {e}"))
}

/// The rows of gates, top to bottom: reset and delay, check, code outputs, control and ready.
fn logic_rows(sizes: &Sizes) -> Result<Vec<Vec<Part>>, String> {
    let size = &sizes.gate;
    let inv1 = gate(Kind::Inv(1), size)?;
    let inv2 = gate(Kind::Inv(2), size)?;
    let inv4 = gate(Kind::Inv(4), size)?;
    let nand2 = gate(Kind::Nand2, size)?;
    let nand3 = gate(Kind::Nand3, size)?;
    let nor2 = gate(Kind::Nor2, size)?;
    let latch = logic::latch(size).map_err(|e| format!("{NAME}: {e}"))?;
    let slow_inv = gate(Kind::Inv(1), &sizes.slow)?;
    let slow_nand2 = gate(Kind::Nand2, &sizes.slow)?;
    let slow_nand3 = gate(Kind::Nand3, &sizes.slow)?;
    let slow_nor2 = gate(Kind::Nor2, &sizes.slow)?;
    let mut rows = Vec::new();

    // reset threshold and the delay after done
    let mut row = vec![
        part("nand_por".into(), &slow_nand3, &[("a", "por"), ("b", "por"), ("c", "por"), ("y", "rst")]),
        part("inv_rel".into(), &slow_inv, &[("a", "rst"), ("y", "rel")]),
    ];
    // Every stage of the delay is cleared by en_rom low at once, so that after a short en low the
    // next read waits the whole delay again rather than finding dd still high.
    for k in 1..=sizes.delay_stages {
        let from = if k == 1 { "done".to_string() } else { format!("dly{}", k - 1) };
        let to = if k == sizes.delay_stages { "dd".to_string() } else { format!("dly{k}") };
        if k % 2 == 1 {
            row.push(part(format!("nand_dly{k}"), &slow_nand2, &[("a", &from), ("b", "en_rom"), ("y", &to)]));
        } else {
            row.push(part(format!("nor_dly{k}"), &slow_nor2, &[("a", &from), ("b", "enromb"), ("y", &to)]));
        }
    }
    rows.push(row);

    // check: a pair of bits both high or both low fails it
    let mut row = Vec::new();
    for b in 0..CODE_BITS {
        let (low, high) = (format!("q{b}"), format!("q{}", b + CODE_BITS));
        row.push(part(format!("nand_hi{b}"), &nand2, &[("a", &low), ("b", &high), ("y", &format!("hi{b}"))]));
        row.push(part(format!("nor_lo{b}"), &nor2, &[("a", &low), ("b", &high), ("y", &format!("lo{b}"))]));
    }
    row.extend([
        part("nand_hi01".into(), &nand2, &[("a", "hi0"), ("b", "hi1"), ("y", "hi01")]),
        part("nand_hi23".into(), &nand2, &[("a", "hi2"), ("b", "hi3"), ("y", "hi23")]),
        part("nor_hi".into(), &nor2, &[("a", "hi01"), ("b", "hi23"), ("y", "nohi")]),
        part("nor_lo01".into(), &nor2, &[("a", "lo0"), ("b", "lo1"), ("y", "nolo01")]),
        part("nor_lo23".into(), &nor2, &[("a", "lo2"), ("b", "lo3"), ("y", "nolo23")]),
        part("nand_err".into(), &nand3, &[("a", "nohi"), ("b", "nolo01"), ("c", "nolo23"), ("y", "bad")]),
        part("inv_ok".into(), &inv2, &[("a", "bad"), ("y", "ok")]),
        part("inv_err".into(), &inv2, &[("a", "ok"), ("y", "trim_err")]),
    ]);
    rows.push(row);

    // code: q[2:0] pass while the check holds, and bit 3 is forced high when it fails
    let mut row = Vec::new();
    for b in 0..CODE_BITS {
        let (q, codeb) = (format!("q{b}"), format!("codeb{b}"));
        if b + 1 < CODE_BITS {
            row.push(part(format!("nand_code{b}"), &nand2, &[("a", &q), ("b", "ok"), ("y", &codeb)]));
        } else {
            row.push(part(format!("nor_code{b}"), &nor2, &[("a", &q), ("b", "bad"), ("y", &codeb)]));
        }
        row.push(part(format!("inv_code{b}"), &inv4, &[("a", &codeb), ("y", &format!("code{b}"))]));
    }
    rows.push(row);

    // enables and ready
    rows.push(vec![
        part("nand_enrom".into(), &nand2, &[("a", "en"), ("b", "rel"), ("y", "enromb")]),
        part("inv_enrom".into(), &inv2, &[("a", "enromb"), ("y", "en_rom")]),
        part("nand_core".into(), &nand2, &[("a", "dd"), ("b", "en_rom"), ("y", "coreb")]),
        part("inv_core".into(), &inv4, &[("a", "coreb"), ("y", "en_core")]),
        part("nand_set".into(), &nand2, &[("a", "det"), ("b", "en_core"), ("y", "setb")]),
        part("inv_set".into(), &inv1, &[("a", "setb"), ("y", "set")]),
        part("latch_ready".into(), &latch, &[("d", "vdd"), ("en", "set"), ("clr", "enromb"), ("q", "rdy")]),
        part("inv_rdy".into(), &inv1, &[("a", "rdy"), ("y", "rdyb")]),
        part("inv_ready".into(), &inv2, &[("a", "rdyb"), ("y", "ready")]),
    ]);
    Ok(rows)
}

pub fn build(sizes: &Sizes) -> Result<Rc<Cell>, String> {
    check(sizes)?;
    let mut cell = Cell::new(NAME);
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }
    let named = |e: String| format!("{NAME}: {e}");
    let (cap_w, cap_l, cap_fingers) = sizes.reset_c;
    let capacitor = Row::capacitor(Polarity::N, cap_w, cap_l, cap_fingers).build().map_err(named)?;
    let resistor = sizes.reset_r.build().map_err(named)?;
    let (feedback_w, feedback_l) = sizes.feedback;
    let feedback = Row::single(Polarity::P, feedback_w, feedback_l, 1).build().map_err(named)?;

    // reset network in its rings, bottom to top: capacitor, resistor, feedback PMOS
    let cap_map = vec![("s", "vss"), ("g", "por"), ("b", "vss")];
    let cap_group = stack(&mut cell, "sequencer_cap", Ring::Substrate, 0, &[("cap", capacitor, cap_map)], "vss", true, false)?;
    let res_map = vec![("a", "vdd"), ("b", "por"), ("bn", "vss")];
    let res_group = stack(&mut cell, "sequencer_res", Ring::Substrate, cap_group.outer.y1 + GROUP_GAP, &[("res", resistor, res_map)], "vss", false, false)?;
    let feedback_map = vec![("d", "por"), ("g", "rst"), ("s", "vdd"), ("b", "vdd")];
    let feedback_group = stack(&mut cell, "sequencer_feedback", Ring::NWell, res_group.outer.y1 + GROUP_GAP, &[("feedback", feedback, feedback_map)], "vdd", true, false)?;
    let groups = [(&cap_group, "vss"), (&res_group, "vss"), (&feedback_group, "vdd")];

    // a trunk for every net that leaves its row or the reset network
    let rows = logic_rows(sizes)?;
    let mut places: Vec<(String, usize)> = ["por", "rst", "vdd", "vss"].iter().map(|n| (n.to_string(), 0)).collect();
    for (k, row) in rows.iter().enumerate() {
        for gate in row {
            let signals = gate.nets.iter().filter(|(port, _)| gate.cell.ports.iter().any(|p| p.name == *port && p.direction != Direction::Supply));
            places.extend(signals.map(|(_, net)| (net.clone(), k + 1)));
        }
    }
    let ports: Vec<&str> = PORTS.iter().map(|(p, _)| *p).collect();
    let trunks = trunks(&places, &ports);
    let trunk_refs: Vec<(&str, Nm)> = trunks.iter().map(|(n, w)| (n.as_str(), *w)).collect();
    let left = groups.iter().map(|(g, _)| g.outer.x0).min().unwrap_or(0);
    let mut channel = Channel::new(&trunk_refs, left);
    join_groups(&mut cell, &mut channel, &groups)?;

    // rows of gates below the reset network, each above its own band
    let mut top = cap_group.outer.y0 - ROW_SPACE;
    for row in &rows {
        let height = row[0].cell.outline.ok_or_else(|| format!("{NAME}: {} has no outline", row[0].cell.name))?.height();
        let y = top - height;
        let placed = place_row(&mut cell, &mut channel, row, left + LEAD, y, left)?;
        let mut taps = Vec::new();
        for &at in &placed {
            taps.extend(taps_of(&cell, at)?);
        }
        let bottom = band(&mut cell, &mut channel, &taps, y - BAND_MARGIN)?;
        top = (bottom - BAND_MARGIN).min(y - ROW_SPACE);
    }
    channel.finish(&mut cell)?;
    let bbox = cell.bbox();
    cell.outline = Some(Rect::new(snap_down(bbox.x0), snap_down(bbox.y0), snap_up(bbox.x1), snap_up(bbox.y1)));
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::probe::{mos_groups};
    use crate::cell::Model;
    use crate::tech::METAL4;
    use std::collections::BTreeMap;

    fn nets(cell: &Cell, name: &str) -> String {
        cell.instances.iter().find(|i| i.name == name).unwrap_or_else(|| panic!("no {name}")).nets.join(" ")
    }

    #[test]
    fn the_ports_come_in_the_fixed_order() {
        let cell = build(&Sizes::default()).unwrap();
        let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        let order = "vdd vss en done q0 q1 q2 q3 q4 q5 q6 q7 det en_rom en_core code0 code1 code2 code3 trim_err ready";
        assert_eq!(ports.join(" "), order);
    }

    #[test]
    fn the_netlist_joins_the_check_and_the_code() {
        let cell = build(&Sizes::default()).unwrap();
        assert_eq!(nets(&cell, "nand_hi2"), "q2 q6 hi2 vdd vss");
        assert_eq!(nets(&cell, "nor_lo3"), "q3 q7 lo3 vdd vss");
        assert_eq!(nets(&cell, "nor_hi"), "hi01 hi23 nohi vdd vss");
        assert_eq!(nets(&cell, "nand_err"), "nohi nolo01 nolo23 bad vdd vss");
        assert_eq!(nets(&cell, "inv_err"), "ok trim_err vdd vss");
        assert_eq!(nets(&cell, "nand_code1"), "q1 ok codeb1 vdd vss");
        assert_eq!(nets(&cell, "nor_code3"), "q3 bad codeb3 vdd vss");
        assert_eq!(nets(&cell, "inv_code3"), "codeb3 code3 vdd vss");
    }

    #[test]
    fn the_netlist_joins_the_delay_the_enables_and_ready() {
        let cell = build(&Sizes::default()).unwrap();
        let chain: Vec<_> = cell.instances.iter().filter(|i| i.name.contains("_dly")).map(|i| format!("{} {}", i.name, i.nets[..3].join(" "))).collect();
        let expected = ["nand_dly1 done en_rom dly1", "nor_dly2 dly1 enromb dly2", "nand_dly3 dly2 en_rom dly3", "nor_dly4 dly3 enromb dly4", "nand_dly5 dly4 en_rom dly5", "nor_dly6 dly5 enromb dd"];
        assert_eq!(chain, expected);
        assert_eq!(nets(&cell, "nand_core"), "dd en_rom coreb vdd vss");
        assert_eq!(nets(&cell, "inv_core"), "coreb en_core vdd vss");
        assert_eq!(nets(&cell, "nand_set"), "det en_core setb vdd vss");
        assert_eq!(nets(&cell, "latch_ready"), "vdd set enromb rdy vdd vss");
        assert_eq!(nets(&cell, "inv_ready"), "rdyb ready vdd vss");
    }

    #[test]
    fn the_netlist_joins_the_reset() {
        let cell = build(&Sizes::default()).unwrap();
        assert_eq!(nets(&cell, "res"), "vdd por vss");
        assert_eq!(nets(&cell, "cap"), "vss por vss");
        assert_eq!(nets(&cell, "feedback"), "vdd por rst vdd");
        assert_eq!(nets(&cell, "nand_por"), "por por por rst vdd vss");
        assert_eq!(nets(&cell, "inv_rel"), "rst rel vdd vss");
        assert_eq!(nets(&cell, "nand_enrom"), "en rel enromb vdd vss");
        assert_eq!(nets(&cell, "inv_enrom"), "enromb en_rom vdd vss");
    }

    /// The steady levels of every net of the gates, from the levels of the inputs, or None where a net
    /// does not settle.
    fn settle(cell: &Cell, inputs: &[(&str, bool)]) -> Option<BTreeMap<String, bool>> {
        let mut level: BTreeMap<String, bool> = inputs.iter().map(|(n, v)| (n.to_string(), *v)).collect();
        level.insert("vdd".into(), true);
        level.insert("vss".into(), false);
        let gates: Vec<_> = cell.instances.iter().filter(|i| !i.name.starts_with("latch")).collect();
        for _ in 0..=gates.len() {
            let mut changed = false;
            for inst in &gates {
                let kind = inst.cell.name.split('_').next().unwrap();
                if !["inv", "nand2", "nand3", "nor2"].contains(&kind) {
                    continue;
                }
                let ins: Option<Vec<bool>> = inst.cell.ports.iter().zip(&inst.nets).filter(|(p, _)| p.direction == Direction::Input).map(|(_, n)| level.get(n).copied()).collect();
                let Some(ins) = ins else { continue };
                let out = match kind {
                    "inv" => !ins[0],
                    "nor2" => !ins.iter().any(|v| *v),
                    _ => !ins.iter().all(|v| *v),
                };
                let y = inst.nets[inst.cell.ports.iter().position(|p| p.name == "y").unwrap()].clone();
                if level.get(&y) != Some(&out) {
                    level.insert(y, out);
                    changed = true;
                }
            }
            if !changed {
                return Some(level);
            }
        }
        None
    }

    #[test]
    fn every_word_gives_its_code_or_eight_with_the_error() {
        let cell = build(&Sizes::default()).unwrap();
        for word in 0..256u32 {
            let mut inputs: Vec<(String, bool)> = (0..8).map(|b| (format!("q{b}"), word >> b & 1 == 1)).collect();
            inputs.extend([("en".to_string(), true), ("rel".to_string(), true), ("dd".to_string(), true)]);
            let refs: Vec<(&str, bool)> = inputs.iter().map(|(n, v)| (n.as_str(), *v)).collect();
            let level = settle(&cell, &refs).unwrap();
            let agrees = word >> 4 == !word & 15;
            let expected = if agrees { word & 15 } else { 8 };
            let code: u32 = (0..4).map(|b| (level[&format!("code{b}")] as u32) << b).sum();
            assert_eq!((code, level["trim_err"]), (expected, !agrees), "word {word:#04x}");
            assert!(level["en_core"]);
        }
    }

    #[test]
    fn the_core_waits_for_done_through_the_delay_and_for_the_released_reset() {
        let cell = build(&Sizes::default()).unwrap();
        for en in [false, true] {
            for rel in [false, true] {
                for done in [false, true] {
                    let level = settle(&cell, &[("en", en), ("rel", rel), ("done", done)]).unwrap();
                    let rom = en && rel;
                    assert_eq!((level["en_rom"], level["enromb"], level["dd"], level["en_core"]), (rom, !rom, rom && done, rom && done), "en {en} rel {rel} done {done}");
                }
            }
        }
        let level = settle(&cell, &[("por", false)]).unwrap();
        assert!(level["rst"] && !level["rel"]);
    }

    #[test]
    fn every_port_is_a_pin_on_metal4() {
        let cell = build(&Sizes::default()).unwrap();
        for (port, _) in PORTS {
            assert_eq!(cell.pins.iter().filter(|p| p.port == port).count(), 1, "{port}");
        }
        assert!(cell.pins.iter().all(|p| p.metal == METAL4));
        let outline = cell.outline.unwrap();
        assert!(outline.contains(&cell.bbox()) && outline.on_grid());
    }

    #[test]
    fn the_reset_devices_are_guarded() {
        let cell = build(&Sizes::default()).unwrap();
        let groups = mos_groups(&cell);
        assert_eq!(groups, [("sequencer_cap".into(), Model::HvNmos, 1), ("sequencer_feedback".into(), Model::HvPmos, 1)]);
    }

    #[test]
    fn bad_sizes_name_the_cell_and_the_value() {
        for stages in [0, 5] {
            let error = build(&Sizes { delay_stages: stages, ..Sizes::default() }).unwrap_err();
            assert_eq!(error, format!("sequencer: {stages} delay stages must be an even number of at least 2"));
        }
        let even = Serpentine { bars: 44, ..Sizes::default().reset_r };
        let error = build(&Sizes { reset_r: even, ..Sizes::default() }).unwrap_err();
        assert_eq!(error, "sequencer: the reset resistor has 44 bars, where an odd number puts its ends at opposite edges");
        let rppd = Serpentine { kind: Resistor::Rppd, ..Sizes::default().reset_r };
        assert_eq!(build(&Sizes { reset_r: rppd, ..Sizes::default() }).unwrap_err(), "sequencer: the reset resistor is rppd, where its sizing takes rhigh");
        let short = GateSize { l: 445, ..GateSize::DEFAULT };
        let error = build(&Sizes { slow: short, ..Sizes::default() }).unwrap_err();
        assert_eq!(error, "sequencer: inv_x1_wn1000_wp2000_l445: gate length 445 nm is outside 0.45 to 2 um or off the grid");
        let error = build(&Sizes { reset_c: (20_000, 395, 4), ..Sizes::default() }).unwrap_err();
        assert!(error.starts_with("sequencer: hvnmos_w20000_l395_cap4: gate length 395 nm"), "{error}");
        let error = build(&Sizes { feedback: (495, 2000), ..Sizes::default() }).unwrap_err();
        assert!(error.starts_with("sequencer: hvpmos_w495_l2000_f1: finger width 495 nm"), "{error}");
    }
}
