//! Static CMOS gates on the hv devices, drawn to abut in a row on shared vdd and vss rails.
//!
//! Every input is one vertical poly line across both devices, contacted between them. The NMOS sits
//! above the vss rail and the PMOS below the vdd rail, each rail over its own tie.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Model, Size};
use crate::geometry::{on_grid, Nm, Place, Rect};
use crate::primitives::mos::spread;
use crate::tech::*;

/// Finger widths of the NMOS and PMOS and the gate length shared by both.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GateSize {
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
}

impl GateSize {
    pub const DEFAULT: GateSize = GateSize { wn: 1000, wp: 2000, l: HV_NMOS_LMIN };

    fn check(&self, who: &str) -> Result<(), String> {
        for (what, value) in [("NMOS finger width", self.wn), ("PMOS finger width", self.wp)] {
            if !(MIN_FINGER..=MAX_FINGER).contains(&value) || !on_grid(value) {
                return Err(format!("{who}: {what} {value} nm is outside 0.5 to 10 um or off the grid"));
            }
        }
        if self.l < HV_NMOS_LMIN || self.l > MAX_LENGTH || !on_grid(self.l) {
            return Err(format!("{who}: gate length {} nm is outside 0.45 to 2 um or off the grid", self.l));
        }
        Ok(())
    }
}

const MIN_FINGER: Nm = 500;
const MAX_FINGER: Nm = 10_000;
const MAX_LENGTH: Nm = 2000;

/// The kinds of gate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Inv(u32),
    Nand2,
    Nand3,
    Nor2,
}

// drawn distances
const INSET: Nm = ACTIV_SPACE / 2; // device Activ to the outline, so neighbours keep Act.b
const END_DIFF: Nm = CONT_IN_ACTIV + CONT_SIZE + ACTIV_CONT_TO_POLY;
const INNER_DIFF: Nm = 2 * ACTIV_CONT_TO_POLY + CONT_SIZE;
const RAIL: Nm = 480;
const TIE: Nm = 360;
const TIE_CONT_MARGIN: Nm = 100;
const STRIP: Nm = 210; // wide enough for V1.c on a via
const PAD_HEIGHT: Nm = 460;
const BAR: Nm = 200;
/// Lower edge of the NMOS Activ: pSD of the substrate tie stays pSD.j1 from the gates.
const NMOS_Y: Nm = (RAIL + TIE) / 2 + PSD_OVER_PACTIV_PWELL + PSD_TO_HV_NGATE;

/// The slots of a gate: the input of each poly line, and the nets of the diffusion columns between
/// and beside them, NMOS and PMOS, left to right. A net that is neither a supply nor the output is an
/// inner node of a stack and gets no contact.
struct Plan {
    inputs: Vec<&'static str>,
    n: Vec<&'static str>,
    p: Vec<&'static str>,
}

impl Kind {
    pub fn name(&self) -> String {
        match self {
            Kind::Inv(k) => format!("inv_x{k}"),
            Kind::Nand2 => "nand2".into(),
            Kind::Nand3 => "nand3".into(),
            Kind::Nor2 => "nor2".into(),
        }
    }

    fn plan(&self) -> Result<Plan, String> {
        Ok(match self {
            Kind::Inv(k @ (1 | 2 | 4)) => {
                let count = *k as usize;
                let alternate = |supply| (0..=count).map(|i| if i % 2 == 0 { supply } else { "y" }).collect();
                Plan { inputs: vec!["a"; count], n: alternate("vss"), p: alternate("vdd") }
            }
            Kind::Inv(k) => return Err(format!("{}: an inverter comes in sizes 1, 2 and 4, not {k}", self.name())),
            Kind::Nand2 => Plan { inputs: vec!["a", "b"], n: vec!["vss", "n1", "y"], p: vec!["vdd", "y", "vdd"] },
            Kind::Nand3 => Plan { inputs: vec!["a", "b", "c"], n: vec!["vss", "n1", "n2", "y"], p: vec!["vdd", "y", "vdd", "y"] },
            Kind::Nor2 => Plan { inputs: vec!["a", "b"], n: vec!["vss", "y", "vss"], p: vec!["vdd", "p1", "y"] },
        })
    }
}

/// Heights of the parts of a gate, from the lower edge of the vss rail.
#[derive(Clone, Copy, Debug)]
struct Floors {
    nmos: Nm,
    pad: Nm,
    bar: Nm,
    pmos: Nm,
    height: Nm,
}

fn floors(size: &GateSize) -> Floors {
    let nmos_top = NMOS_Y + size.wn;
    let pad = nmos_top + POLY_CONT_TO_ACTIV;
    let pad_top = pad + CONT_SIZE / 2 + PAD_HEIGHT / 2;
    let bar = pad_top + M1_SPACE;
    let pmos = (bar + BAR + M1_SPACE + M1_ENDCAP_CONT - CONT_IN_ACTIV).max(nmos_top + NWELL_TO_HV_NACTIV + NWELL_OVER_HV_PACTIV);
    let tie = pmos + size.wp + PSD_OVER_HV_PGATE + PSD_TO_NACTIV_NWELL;
    Floors { nmos: NMOS_Y, pad, bar, pmos, height: tie + TIE + (RAIL - TIE) / 2 }
}

/// The height of every gate of a size, which all gates of one row must share.
pub fn height(size: &GateSize) -> Nm {
    floors(size).height
}

pub fn build(kind: Kind, size: &GateSize) -> Result<Rc<Cell>, String> {
    let name = format!("{}_wn{}_wp{}_l{}", kind.name(), size.wn, size.wp, size.l);
    size.check(&name)?;
    let plan = kind.plan()?;
    let f = floors(size);
    let l = size.l;
    let gate_x = |k: usize| INSET + END_DIFF + k as Nm * (l + INNER_DIFF);
    let column_x = |i: usize| if i == 0 { INSET + CONT_IN_ACTIV + CONT_SIZE / 2 } else { gate_x(i - 1) + l + ACTIV_CONT_TO_POLY + CONT_SIZE / 2 };
    let activ_right = gate_x(plan.inputs.len() - 1) + l + END_DIFF;
    let width = activ_right + INSET;
    let top = f.height;

    let mut cell = Cell::new(&name);
    let mut inputs: Vec<&str> = Vec::new();
    for input in &plan.inputs {
        if !inputs.contains(input) {
            inputs.push(input);
        }
    }
    for input in &inputs {
        cell.port(input, Direction::Input);
    }
    cell.port("y", Direction::Output);
    cell.port("vdd", Direction::Supply);
    cell.port("vss", Direction::Supply);
    cell.outline = Some(Rect::new(0, 0, width, top));

    // devices
    for (columns, model, prefix, supply, finger_w) in [(&plan.n, Model::HvNmos, "MN", "vss", size.wn), (&plan.p, Model::HvPmos, "MP", "vdd", size.wp)] {
        let mut found: Vec<(String, String, String, u32)> = Vec::new();
        for (k, input) in plan.inputs.iter().enumerate() {
            let (left, right) = (columns[k], columns[k + 1]);
            let (d, s) = if right == supply { (left, right) } else { (right, left) };
            let device = format!("{prefix}{}", input.to_uppercase());
            match found.iter_mut().find(|(name, ..)| *name == device) {
                Some(known) if (known.1 == d && known.2 == s) || (known.1 == s && known.2 == d) => known.3 += 1,
                Some(_) => return Err(format!("{name}: device {device} meets two pairs of nets")),
                None => found.push((device, d.to_string(), s.to_string(), 1)),
            }
        }
        for (device, d, s, fingers) in found {
            let gate = device[2..].to_lowercase();
            cell.device(&device, model, Size::Mos { w: finger_w * fingers as Nm, l, fingers }, &[&d, &gate, &s, supply]);
        }
    }

    // rails and ties
    let vss = Rect::new(0, 0, width, RAIL);
    let vdd = Rect::new(0, top - RAIL, width, top);
    for (rail, substrate) in [(vss, true), (vdd, false)] {
        let margin = (RAIL - TIE) / 2;
        let tie = Rect::new(0, rail.y0 + margin, width, rail.y1 - margin);
        cell.add(METAL1, rail);
        cell.add(ACTIV, tie);
        let y = tie.centre().y - CONT_SIZE / 2;
        for x in spread(TIE_CONT_MARGIN, width - TIE_CONT_MARGIN) {
            cell.add(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
        }
        if substrate {
            cell.add(PSD, tie.grow(PSD_OVER_PACTIV_PWELL));
        }
    }
    cell.terminal("vss", METAL1, vss);
    cell.terminal("vdd", METAL1, vdd);

    // devices' Activ and gates
    let nmos = Rect::new(INSET, f.nmos, activ_right, f.nmos + size.wn);
    let pmos = Rect::new(INSET, f.pmos, activ_right, f.pmos + size.wp);
    cell.add(ACTIV, nmos);
    cell.add(ACTIV, pmos);
    for (k, input) in plan.inputs.iter().enumerate() {
        let x = gate_x(k);
        cell.add(GATPOLY, Rect::new(x, nmos.y0 - POLY_ENDCAP, x + l, pmos.y1 + POLY_ENDCAP));
        let cx = x + l / 2 - CONT_SIZE / 2;
        cell.add(CONT, Rect::new(cx, f.pad, cx + CONT_SIZE, f.pad + CONT_SIZE));
        let pad_y = f.pad + CONT_SIZE / 2 - PAD_HEIGHT / 2;
        let pad = Rect::new(x + l / 2 - STRIP / 2, pad_y, x + l / 2 + STRIP / 2, pad_y + PAD_HEIGHT);
        cell.add(METAL1, pad);
        cell.terminal(input, METAL1, pad);
    }

    // fingers of one input share a poly bar at the contacts
    for input in &inputs {
        let slots: Vec<usize> = (0..plan.inputs.len()).filter(|&k| plan.inputs[k] == *input).collect();
        if let (Some(&a), Some(&b)) = (slots.first(), slots.last()) {
            if a != b {
                cell.add(GATPOLY, Rect::new(gate_x(a), f.pad - CONT_IN_POLY, gate_x(b) + l, f.pad + CONT_SIZE + CONT_IN_POLY));
            }
        }
    }

    // diffusion columns
    let mut bar: Option<(Nm, Nm)> = None;
    let mut tap: Option<Rect> = None;
    for (columns, activ, supply) in [(&plan.n, nmos, "vss"), (&plan.p, pmos, "vdd")] {
        let conts = spread(activ.y0 + CONT_IN_ACTIV, activ.y1 - CONT_IN_ACTIV);
        let (first, last) = (conts[0] - M1_ENDCAP_CONT, conts[conts.len() - 1] + CONT_SIZE + M1_ENDCAP_CONT);
        for (i, net) in columns.iter().enumerate() {
            if *net != supply && *net != "y" {
                continue;
            }
            let x = column_x(i);
            for &y in &conts {
                cell.add(CONT, Rect::new(x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, y + CONT_SIZE));
            }
            let (y0, y1) = match (*net == supply, supply == "vss") {
                (true, true) => (0, last),
                (true, false) => (first, top),
                (false, true) => (first, f.bar + BAR),
                (false, false) => (f.bar, last),
            };
            let strip = Rect::new(x - STRIP / 2, y0, x + STRIP / 2, y1);
            cell.add(METAL1, strip);
            if *net == "y" && supply == "vss" && tap.is_none() {
                tap = Some(strip);
            }
            if *net == "y" {
                bar = Some(bar.map_or((x, x), |(a, b)| (a.min(x), b.max(x))));
            }
        }
    }
    let (x0, x1) = bar.ok_or_else(|| format!("{name}: no column carries the output"))?;
    let bar = Rect::new(x0 - STRIP / 2, f.bar, x1 + STRIP / 2, f.bar + BAR);
    cell.add(METAL1, bar);
    cell.terminal("y", METAL1, bar);
    // the NMOS output strip runs below the bar, where a via finds Metal1 on three sides
    let tap = tap.ok_or_else(|| format!("{name}: no NMOS column carries the output"))?;
    cell.terminal("y", METAL1, tap);

    // wells, implants and oxide
    cell.add(PSD, pmos.grow_xy(PSD_OVER_PACTIV_NWELL, PSD_OVER_HV_PGATE));
    cell.add(NWELL, Rect::new(-NWELL_OVER_HV_TIE, pmos.y0 - NWELL_OVER_HV_PACTIV, width + NWELL_OVER_HV_TIE, top - (RAIL - TIE) / 2 + NWELL_OVER_HV_TIE));
    cell.add(THICKGATEOX, Rect::new(-TGO_OVER_ACTIV, (RAIL - TIE) / 2 - TGO_OVER_ACTIV, width + TGO_OVER_ACTIV, top - (RAIL - TIE) / 2 + TGO_OVER_ACTIV));
    Ok(Rc::new(cell))
}

const TRACK_Y: Nm = 600;
const TRACK_PITCH: Nm = 420;
const LINE: Nm = 200;
const LEAST_LINE: Nm = 750; // 0.2 um wide, so Mn.d holds

/// A transparent D latch with an active-high enable and an active-high clear, from six abutted gates.
/// The set and reset NANDs are gated by the enable, and the inverted clear holds the set side high and
/// the cross-coupled pair at q = 0. Every net that joins gates runs on its own Metal3 track across the
/// cell, reached on Metal2 from each pad or output.
pub fn latch(size: &GateSize) -> Result<Rc<Cell>, String> {
    let name = format!("latch_clr_wn{}_wp{}_l{}", size.wn, size.wp, size.l);
    size.check(&name)?;
    let parts: [(Kind, &[&str]); 6] = [
        (Kind::Inv(1), &["d", "db"]),
        (Kind::Nand3, &["d", "en", "clrn", "sn"]),
        (Kind::Nand2, &["db", "en", "rn"]),
        (Kind::Nand2, &["sn", "qb", "q"]),
        (Kind::Nand3, &["rn", "q", "clrn", "qb"]),
        (Kind::Inv(1), &["clr", "clrn"]),
    ];
    let tracks = ["d", "en", "db", "sn", "rn", "q", "qb", "clrn"];

    let mut cell = Cell::new(&name);
    for port in ["d", "en", "clr"] {
        cell.port(port, Direction::Input);
    }
    cell.port("q", Direction::Output);
    cell.port("vdd", Direction::Supply);
    cell.port("vss", Direction::Supply);

    // gates
    let mut x = 0;
    let mut points: Vec<(String, Nm, Nm)> = Vec::new();
    let mut placed = Vec::new();
    for (k, (kind, nets)) in parts.iter().enumerate() {
        let gate = build(*kind, size)?;
        let outline = gate.outline.ok_or_else(|| format!("{name}: {} has no outline", gate.name))?;
        let mut map: Vec<&str> = nets.to_vec();
        map.extend(["vdd", "vss"]);
        let at = cell.place(&format!("g{k}"), &gate, Place::at(x - outline.x0, -outline.y0), &map);
        for (port, net) in gate.ports.iter().zip(nets.iter()) {
            let found = cell.terminals_of(at, &port.name);
            let point = if port.direction == Direction::Output {
                let strip = found.get(1).ok_or_else(|| format!("{name}: {} has no output strip", gate.name))?.rect;
                (strip.centre().x, strip.y1 - VIA_ENDCAP - VIA_SIZE / 2)
            } else {
                let pad = found[0].rect;
                (pad.centre().x, pad.centre().y)
            };
            points.push((net.to_string(), point.0, point.1));
        }
        placed.push(at);
        x += outline.width();
    }
    let width = x;
    let top = height(size);
    cell.outline = Some(Rect::new(0, 0, width, top));
    cell.terminal("vss", METAL1, Rect::new(0, 0, width, RAIL));
    cell.terminal("vdd", METAL1, Rect::new(0, top - RAIL, width, top));

    // tracks
    let half = VIA_SIZE / 2;
    for (i, net) in tracks.iter().enumerate() {
        let y = TRACK_Y + i as Nm * TRACK_PITCH;
        let mine: Vec<&(String, Nm, Nm)> = points.iter().filter(|(n, ..)| n == net).collect();
        if mine.len() < 2 {
            return Err(format!("{name}: net {net} has {} points to join", mine.len()));
        }
        for (_, px, py) in &mine {
            cell.add(VIA1, Rect::new(px - half, py - half, px + half, py + half));
            cell.add(VIA2, Rect::new(px - half, y - half, px + half, y + half));
            let (low, high) = ((*py).min(y) - half - VIA_ENDCAP, (*py).max(y) + half + VIA_ENDCAP);
            let high = high.max(low + LEAST_LINE);
            cell.add(METAL2, Rect::new(px - LINE / 2, low, px + LINE / 2, high));
        }
        let (x0, x1) = (mine.iter().map(|p| p.1).min().unwrap() - half - VIA_ENDCAP, mine.iter().map(|p| p.1).max().unwrap() + half + VIA_ENDCAP);
        let track = Rect::new(x0, y - LINE / 2, x1.max(x0 + LEAST_LINE), y + LINE / 2);
        cell.add(METAL3, track);
        if cell.has_port(net) {
            cell.terminal(net, METAL3, track);
        }
    }
    let pad = cell.terminal_of(placed[5], "a").rect;
    cell.terminal("clr", METAL1, pad);
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nets(cell: &Cell) -> Vec<(String, String)> {
        cell.devices.iter().map(|d| (d.name.clone(), d.nets.join(" "))).collect()
    }

    fn pairs(list: &[(&str, &str)]) -> Vec<(String, String)> {
        list.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect()
    }

    #[test]
    fn inverters_add_fingers() {
        for k in [1, 2, 4] {
            let cell = build(Kind::Inv(k), &GateSize::DEFAULT).unwrap();
            assert_eq!(cell.name, format!("inv_x{k}_wn1000_wp2000_l450"));
            assert_eq!(nets(&cell), pairs(&[("MNA", "y a vss vss"), ("MPA", "y a vdd vdd")]));
            assert_eq!(cell.devices[0].size, Size::Mos { w: 1000 * k as Nm, l: 450, fingers: k });
            assert_eq!(cell.devices[1].size, Size::Mos { w: 2000 * k as Nm, l: 450, fingers: k });
        }
    }

    #[test]
    fn the_stacks_have_their_inner_nodes() {
        let nand2 = build(Kind::Nand2, &GateSize::DEFAULT).unwrap();
        assert_eq!(nets(&nand2), pairs(&[("MNA", "n1 a vss vss"), ("MNB", "y b n1 vss"), ("MPA", "y a vdd vdd"), ("MPB", "y b vdd vdd")]));
        let nand3 = build(Kind::Nand3, &GateSize::DEFAULT).unwrap();
        let expected = [("MNA", "n1 a vss vss"), ("MNB", "n2 b n1 vss"), ("MNC", "y c n2 vss"), ("MPA", "y a vdd vdd"), ("MPB", "y b vdd vdd"), ("MPC", "y c vdd vdd")];
        assert_eq!(nets(&nand3), pairs(&expected));
        let nor2 = build(Kind::Nor2, &GateSize::DEFAULT).unwrap();
        assert_eq!(nets(&nor2), pairs(&[("MNA", "y a vss vss"), ("MNB", "y b vss vss"), ("MPA", "p1 a vdd vdd"), ("MPB", "y b p1 vdd")]));
        let ports: Vec<_> = nand3.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["a", "b", "c", "y", "vdd", "vss"]);
    }

    #[test]
    fn every_gate_of_a_size_has_one_height_on_the_grid() {
        let size = GateSize { wn: 1500, wp: 3005, l: 500 };
        for kind in [Kind::Inv(1), Kind::Inv(2), Kind::Inv(4), Kind::Nand2, Kind::Nand3, Kind::Nor2] {
            let cell = build(kind, &size).unwrap();
            let outline = cell.outline.unwrap();
            assert!(outline.on_grid(), "{outline}");
            assert_eq!((outline.x0, outline.y0, outline.height()), (0, 0, height(&size)));
            let activ: Vec<_> = cell.flat_layer(ACTIV).into_iter().filter(|r| r.x0 > 0).collect();
            assert!(activ.iter().all(|r| r.x0 - outline.x0 >= INSET && outline.x1 - r.x1 >= INSET));
        }
    }

    #[test]
    fn the_rails_span_the_outline() {
        let cell = build(Kind::Nand2, &GateSize::DEFAULT).unwrap();
        let outline = cell.outline.unwrap();
        let rails: Vec<_> = cell.terminals.iter().filter(|t| t.port.starts_with('v')).map(|t| t.rect).collect();
        assert_eq!(rails, [Rect::new(0, 0, outline.x1, RAIL), Rect::new(0, outline.y1 - RAIL, outline.x1, outline.y1)]);
    }

    #[test]
    fn the_latch_joins_its_gates() {
        let cell = latch(&GateSize::DEFAULT).unwrap();
        assert_eq!(cell.name, "latch_clr_wn1000_wp2000_l450");
        let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["d", "en", "clr", "q", "vdd", "vss"]);
        let nets: Vec<_> = cell.instances.iter().map(|i| i.nets.join(" ")).collect();
        assert_eq!(nets[3], "sn qb q vdd vss");
        assert_eq!(nets[4], "rn q clrn qb vdd vss");
        assert_eq!(cell.flat_layer(METAL3).len(), 8);
        let outline = cell.outline.unwrap();
        let widths: Nm = cell.instances.iter().map(|i| i.cell.outline.unwrap().width()).sum();
        assert_eq!((outline.width(), outline.height()), (widths, height(&GateSize::DEFAULT)));
        assert!(latch(&GateSize { l: 447, ..GateSize::DEFAULT }).unwrap_err().starts_with("latch_clr_wn1000_wp2000_l447: gate length 447 nm"));
    }

    #[test]
    fn a_bad_size_names_the_cell_and_the_value() {
        let narrow = build(Kind::Nand2, &GateSize { wn: 495, ..GateSize::DEFAULT }).unwrap_err();
        assert_eq!(narrow, "nand2_wn495_wp2000_l450: NMOS finger width 495 nm is outside 0.5 to 10 um or off the grid");
        let short = build(Kind::Inv(1), &GateSize { l: 445, ..GateSize::DEFAULT }).unwrap_err();
        assert!(short.contains("gate length 445 nm"), "{short}");
        assert!(build(Kind::Inv(1), &GateSize { wp: 10_005, ..GateSize::DEFAULT }).unwrap_err().contains("PMOS finger width 10005 nm"));
        assert!(build(Kind::Inv(1), &GateSize { wp: 10_000, ..GateSize::DEFAULT }).is_ok());
        assert_eq!(build(Kind::Inv(3), &GateSize::DEFAULT).unwrap_err(), "inv_x3: an inverter comes in sizes 1, 2 and 4, not 3");
    }
}
