//! Rows of hv MOS fingers on one strip of Activ.
//!
//! Gates are vertical. The shared net of the row is strapped on Metal1 below the strip, the gate net on
//! Metal1 above it, and every other diffusion net on its own Metal2 strap across the strip.

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Direction, Model, Size};
use crate::geometry::{on_grid, snap_down, snap_up, Nm, Rect};
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(&self) -> Model {
        match self {
            Polarity::N => Model::HvNmos,
            Polarity::P => Model::HvPmos,
        }
    }

    pub fn lmin(&self) -> Nm {
        match self {
            Polarity::N => HV_NMOS_LMIN,
            Polarity::P => HV_PMOS_LMIN,
        }
    }
}

/// One slot of the row: a finger of the named device, a dummy shorted to the columns on both sides,
/// or a break in the Activ between two columns of different nets.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Gate {
    Finger(String),
    Dummy,
    Break,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub polarity: Polarity,
    /// Width of one finger.
    pub finger_w: Nm,
    pub l: Nm,
    pub gates: Vec<Gate>,
    /// Nets of the diffusion columns, one more than the gates, left to right.
    pub columns: Vec<String>,
    /// The net strapped below the strip (a source or supply).
    pub strap: String,
    /// The net of every finger's gate.
    pub gate: String,
    /// The body net, a port with no shape in the row: a guard ring ties it.
    pub body: String,
    /// The arrangement of the fingers, as it appears in the cell name.
    pub pattern: String,
}

// drawn distances of the row
const END_DIFF: Nm = CONT_IN_ACTIV + CONT_SIZE + ACTIV_CONT_TO_POLY; // 340, edge of Activ to the first gate
const INNER_DIFF: Nm = 2 * ACTIV_CONT_TO_POLY + CONT_SIZE; // 380, between gates
const BREAK: Nm = CONT_SIZE + 2 * CONT_IN_ACTIV + ACTIV_SPACE - INNER_DIFF; // 130, a slot that parts the Activ
const STRIP: Nm = 260; // Metal1 over a column, wide enough for Via1
const CONT_PITCH: Nm = CONT_SIZE + CONT_SPACE;
const LOW_STRAP: (Nm, Nm) = (-520, -220);
const GATE_CONT_GAP: Nm = 250; // Activ to the gate contacts, so the gate strap clears the columns by 0.22 um
const M2_STRAP: Nm = 300;
const M2_PITCH: Nm = M2_STRAP + MN_WIDE_SPACE;

/// Contact positions along a span, centred, at least one.
pub fn spread(from: Nm, to: Nm) -> Vec<Nm> {
    let count = ((to - from - CONT_SIZE) / CONT_PITCH + 1).max(1);
    let used = CONT_SIZE + (count - 1) * CONT_PITCH;
    let start = from + snap_down((to - from - used).div_euclid(2));
    (0..count).map(|k| start + k * CONT_PITCH).collect()
}

impl Row {
    fn new(polarity: Polarity, finger_w: Nm, l: Nm, pattern: String) -> Row {
        Row {
            polarity,
            finger_w,
            l,
            gates: Vec::new(),
            columns: Vec::new(),
            strap: "s".into(),
            gate: "g".into(),
            body: "b".into(),
            pattern,
        }
    }

    /// One device M with its source on both ends of an even row. Ports d, g, s, b.
    pub fn single(polarity: Polarity, finger_w: Nm, l: Nm, fingers: usize) -> Row {
        let mut row = Row::new(polarity, finger_w, l, format!("f{fingers}"));
        row.gates = vec![Gate::Finger("M".into()); fingers];
        row.columns = (0..=fingers).map(|i| if i % 2 == 0 { "s" } else { "d" }.to_string()).collect();
        row
    }

    /// A MOS capacitor: one device M whose diffusion columns are all its source. Ports s, g, b.
    pub fn capacitor(polarity: Polarity, finger_w: Nm, l: Nm, fingers: usize) -> Row {
        let mut row = Row::new(polarity, finger_w, l, format!("cap{fingers}"));
        row.gates = vec![Gate::Finger("M".into()); fingers];
        row.columns = vec!["s".into(); fingers + 1];
        row
    }

    /// A current mirror of `ratio` output pairs MO to one input pair MI, the input in the middle, the
    /// output pairs split on both sides and a shorted dummy at each end. Ports d1 (the input's drain),
    /// d2 (the output's), g, s, b.
    pub fn mirror(polarity: Polarity, finger_w: Nm, l: Nm, ratio: usize) -> Row {
        let mut row = Row::new(polarity, finger_w, l, format!("mirror{ratio}"));
        let mut units = vec![("MO", "d2"); ratio / 2];
        units.push(("MI", "d1"));
        units.extend(vec![("MO", "d2"); ratio - ratio / 2]);
        row.gates.push(Gate::Dummy);
        row.columns.extend(["s".to_string(), "s".to_string()]);
        for (device, drain) in units {
            row.gates.extend([Gate::Finger(device.into()), Gate::Finger(device.into())]);
            row.columns.extend([drain.to_string(), "s".to_string()]);
        }
        row.gates.push(Gate::Dummy);
        row.columns.push("s".into());
        row
    }

    /// A common-centroid pair of MA (one unit) and MB (`k` units), each unit two fingers that share a
    /// drain. MB's units are split evenly on both sides of MA, so the two centroids coincide, and a
    /// shorted dummy ends the row on each side. MB's source is the strapped net and MA's runs on Metal2,
    /// with a break in the Activ where the two sources meet. Ports da, db, g, sa, sb, b.
    pub fn common_centroid(polarity: Polarity, finger_w: Nm, l: Nm, k: usize) -> Row {
        let mut row = Row::new(polarity, finger_w, l, format!("cc1to{k}"));
        row.strap = "sb".into();
        let unit = |row: &mut Row, device: &str, drain: &str, source: &str| {
            row.gates.extend([Gate::Finger(device.into()), Gate::Finger(device.into())]);
            row.columns.extend([drain.to_string(), source.to_string()]);
        };
        row.gates.push(Gate::Dummy);
        row.columns.extend(["sb".to_string(), "sb".to_string()]);
        for _ in 0..k / 2 {
            unit(&mut row, "MB", "db", "sb");
        }
        row.gates.push(Gate::Break);
        row.columns.push("sa".into());
        unit(&mut row, "MA", "da", "sa");
        row.gates.push(Gate::Break);
        row.columns.push("sb".into());
        for _ in 0..k - k / 2 {
            unit(&mut row, "MB", "db", "sb");
        }
        row.gates.push(Gate::Dummy);
        row.columns.push("sb".into());
        row
    }

    /// The cell's name, from the polarity, the finger size and the pattern, so that two rows share a
    /// name only if they are drawn alike.
    pub fn cell_name(&self) -> String {
        let kind = match self.polarity {
            Polarity::N => "hvnmos",
            Polarity::P => "hvpmos",
        };
        format!("{kind}_w{}_l{}_{}", self.finger_w, self.l, self.pattern)
    }

    /// Left edge of each slot, with the slot's width.
    fn slots(&self) -> Vec<(Nm, Nm)> {
        let mut x = END_DIFF;
        let mut found = Vec::new();
        for gate in &self.gates {
            let width = if *gate == Gate::Break { BREAK } else { self.l };
            found.push((x, width));
            x += width + INNER_DIFF;
        }
        found
    }

    fn column_centre(&self, i: usize) -> Nm {
        if i == 0 {
            CONT_IN_ACTIV + CONT_SIZE / 2
        } else {
            let (x, width) = self.slots()[i - 1];
            x + width + ACTIV_CONT_TO_POLY + CONT_SIZE / 2
        }
    }

    /// The x position of the centre of each finger of a device, in the row's own coordinates.
    pub fn finger_centres(&self, device: &str) -> Vec<Nm> {
        let slots = self.slots();
        self.gates
            .iter()
            .enumerate()
            .filter(|(_, g)| **g == Gate::Finger(device.to_string()))
            .map(|(k, _)| slots[k].0 + self.l / 2)
            .collect()
    }

    fn check(&self) -> Result<(), String> {
        let who = self.cell_name();
        if self.gates.is_empty() || self.columns.len() != self.gates.len() + 1 {
            return Err(format!("{who}: {} gates need {} diffusion columns", self.gates.len(), self.gates.len() + 1));
        }
        if self.l < self.polarity.lmin() || !on_grid(self.l) {
            return Err(format!("{who}: gate length {} nm is under the hv minimum or off the grid", self.l));
        }
        if self.finger_w < 500 || !on_grid(self.finger_w) {
            return Err(format!("{who}: finger width {} nm is under 0.5 um or off the grid", self.finger_w));
        }
        let straps = self.m2_nets().len() as Nm;
        if straps * M2_PITCH - MN_WIDE_SPACE > self.finger_w - 2 * 20 {
            return Err(format!("{who}: {straps} Metal2 straps do not fit on fingers {} nm wide", self.finger_w));
        }
        for (k, gate) in self.gates.iter().enumerate() {
            if *gate == Gate::Dummy && (self.columns[k] != self.strap || self.columns[k + 1] != self.strap) {
                return Err(format!("{who}: dummy gate {k} must lie between two columns of {}", self.strap));
            }
            let inside = k > 0 && k + 1 < self.gates.len();
            if *gate == Gate::Break && (!inside || self.columns[k] == self.columns[k + 1]) {
                return Err(format!("{who}: break {k} must lie inside the row between columns of two nets"));
            }
        }
        Ok(())
    }

    /// Diffusion nets other than the strapped one, in order of first appearance.
    fn m2_nets(&self) -> Vec<String> {
        let mut found: Vec<String> = Vec::new();
        for net in &self.columns {
            if *net != self.strap && !found.contains(net) {
                found.push(net.clone());
            }
        }
        found
    }

    /// The devices of the row: fingers of one name are one device of the summed width.
    fn devices(&self) -> Result<Vec<(String, [String; 4], u32)>, String> {
        let mut order: Vec<String> = Vec::new();
        let mut sides: BTreeMap<String, (Vec<String>, u32)> = BTreeMap::new();
        for (k, gate) in self.gates.iter().enumerate() {
            if let Gate::Finger(name) = gate {
                if !order.contains(name) {
                    order.push(name.clone());
                }
                let entry = sides.entry(name.clone()).or_default();
                for net in [&self.columns[k], &self.columns[k + 1]] {
                    if !entry.0.contains(net) {
                        entry.0.push(net.clone());
                    }
                }
                entry.1 += 1;
            }
        }
        order
            .into_iter()
            .map(|name| {
                let (nets, fingers) = &sides[&name];
                let (d, s) = match nets.as_slice() {
                    [one] => (one.clone(), one.clone()),
                    [a, b] if *b == self.strap => (a.clone(), b.clone()),
                    [a, b] => (b.clone(), a.clone()),
                    _ => return Err(format!("{}: device {name} touches more than two diffusion nets", self.cell_name())),
                };
                Ok((name, [d, self.gate.clone(), s, self.body.clone()], *fingers))
            })
            .collect()
    }

    pub fn width(&self) -> Nm {
        let (x, width) = *self.slots().last().expect("a checked row has a gate");
        x + width + END_DIFF
    }

    pub fn build(&self) -> Result<Rc<Cell>, String> {
        self.check()?;
        let mut cell = Cell::new(self.cell_name());
        let mut ports: Vec<String> = Vec::new();
        for net in self.columns.iter().chain([&self.gate, &self.strap, &self.body]) {
            if !ports.contains(net) {
                ports.push(net.clone());
            }
        }
        for port in &ports {
            cell.port(port, if *port == self.body { Direction::Supply } else { Direction::InOut });
        }

        let model = self.polarity.model();
        for (name, nets, fingers) in self.devices()? {
            let nets: Vec<&str> = nets.iter().map(|s| s.as_str()).collect();
            cell.device(&name, model, Size::Mos { w: self.finger_w * fingers as Nm, l: self.l, fingers }, &nets);
        }
        let dummy = [self.strap.as_str(), self.strap.as_str(), self.strap.as_str(), self.body.as_str()];
        for (k, _) in self.gates.iter().enumerate().filter(|(_, g)| **g == Gate::Dummy) {
            cell.device(&format!("D{k}"), model, Size::Mos { w: self.finger_w, l: self.l, fingers: 1 }, &dummy);
        }

        let w = self.finger_w;
        let width = self.width();
        let mut island = 0;
        for (k, _) in self.gates.iter().enumerate().filter(|(_, g)| **g == Gate::Break) {
            let end = CONT_SIZE / 2 + CONT_IN_ACTIV;
            cell.add(ACTIV, Rect::new(island, 0, self.column_centre(k) + end, w));
            island = self.column_centre(k + 1) - end;
        }
        cell.add(ACTIV, Rect::new(island, 0, width, w));

        // gates
        let mut strap_span: Option<(Nm, Nm)> = None;
        for (gate, (x, _)) in self.gates.iter().zip(self.slots()) {
            let cont_x = spread(x + CONT_IN_POLY, x + self.l - CONT_IN_POLY);
            match gate {
                Gate::Finger(_) => {
                    let c0 = w + GATE_CONT_GAP;
                    cell.add(GATPOLY, Rect::new(x, -POLY_ENDCAP, x + self.l, c0 + CONT_SIZE + CONT_IN_POLY));
                    for cx in cont_x {
                        cell.add(CONT, Rect::new(cx, c0, cx + CONT_SIZE, c0 + CONT_SIZE));
                    }
                    strap_span = Some(strap_span.map_or((x, x + self.l), |(a, _)| (a, x + self.l)));
                }
                Gate::Dummy => {
                    let c1 = LOW_STRAP.1 - 80;
                    cell.add(GATPOLY, Rect::new(x, c1 - CONT_SIZE - CONT_IN_POLY, x + self.l, w + POLY_ENDCAP));
                    for cx in cont_x {
                        cell.add(CONT, Rect::new(cx, c1 - CONT_SIZE, cx + CONT_SIZE, c1));
                    }
                }
                Gate::Break => {}
            }
        }
        if let Some((x0, x1)) = strap_span {
            let c0 = w + GATE_CONT_GAP;
            let strap = Rect::new(x0.min(x1 - 2 * CONT_SIZE), c0 - M1_ENDCAP_CONT, x1, c0 + CONT_SIZE + M1_ENDCAP_CONT);
            cell.add(METAL1, strap);
            cell.terminal(&self.gate, METAL1, strap);
        }

        // diffusion columns
        let conts = spread(CONT_IN_ACTIV, w - CONT_IN_ACTIV);
        let (first, last) = (conts[0], *conts.last().unwrap() + CONT_SIZE);
        let m2_nets = self.m2_nets();
        let m2_base = w / 2 - (m2_nets.len() as Nm * M2_PITCH - MN_WIDE_SPACE) / 2;
        let m2_y = |net: &String| {
            let j = m2_nets.iter().position(|n| n == net).unwrap() as Nm;
            let y0 = snap_down(m2_base + j * M2_PITCH);
            (y0, y0 + M2_STRAP)
        };
        let mut m2_span: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
        // a strip covers its contacts and its via, and is long enough for M1.d on narrow fingers
        let (mut low, mut high) = (first - M1_ENDCAP_CONT, last + M1_ENDCAP_CONT);
        for net in &m2_nets {
            let (y0, y1) = m2_y(net);
            low = low.min((y0 + y1) / 2 - VIA_SIZE / 2 - VIA_ENDCAP);
            high = high.max((y0 + y1) / 2 + VIA_SIZE / 2 + VIA_ENDCAP);
        }
        let least = snap_up((M1_AREA / STRIP as i128) as Nm + 1);
        low = low.min(snap_down(w / 2 - least / 2));
        high = high.max(low + least);
        for (i, net) in self.columns.iter().enumerate() {
            let cx = self.column_centre(i);
            for &cy in &conts {
                cell.add(CONT, Rect::new(cx - CONT_SIZE / 2, cy, cx + CONT_SIZE / 2, cy + CONT_SIZE));
            }
            let bottom = if *net == self.strap { LOW_STRAP.1 } else { low };
            cell.add(METAL1, Rect::new(cx - STRIP / 2, bottom, cx + STRIP / 2, high));
            if *net != self.strap {
                let (y0, y1) = m2_y(net);
                let via_y = (y0 + y1) / 2 - VIA_SIZE / 2;
                cell.add(VIA1, Rect::new(cx - VIA_SIZE / 2, via_y, cx + VIA_SIZE / 2, via_y + VIA_SIZE));
                let span = m2_span.entry(net.clone()).or_insert((cx, cx));
                span.1 = cx;
            }
        }
        if low < 0 || high > w + GATE_CONT_GAP - M1_ENDCAP_CONT - M1_WIDE_SPACE {
            return Err(format!("{}: the column strips do not fit on fingers {} nm wide", self.cell_name(), w));
        }
        let low = Rect::new(self.column_centre(0) - STRIP / 2, LOW_STRAP.0, self.column_centre(self.columns.len() - 1) + STRIP / 2, LOW_STRAP.1);
        if self.columns.iter().any(|n| *n == self.strap) {
            cell.add(METAL1, low);
            cell.terminal(&self.strap, METAL1, low);
        }
        for net in &m2_nets {
            let (x0, x1) = m2_span[net];
            let (y0, y1) = m2_y(net);
            let strap = Rect::new(x0 - VIA_SIZE / 2 - VIA_ENDCAP, y0, (x1 + VIA_SIZE / 2 + VIA_ENDCAP).max(x0 + 500), y1);
            cell.add(METAL2, strap);
            cell.terminal(net, METAL2, strap);
        }

        // oxide and implants
        cell.add(THICKGATEOX, Rect::new(-TGO_OVER_ACTIV, -TGO_OVER_GATE, width + TGO_OVER_ACTIV, w + TGO_OVER_GATE));
        if self.polarity == Polarity::P {
            cell.add(PSD, Rect::new(-PSD_OVER_PACTIV_NWELL, -PSD_OVER_HV_PGATE, width + PSD_OVER_PACTIV_NWELL, w + PSD_OVER_HV_PGATE));
        }
        Ok(Rc::new(cell))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingers_of_one_device_add_up() {
        let cell = Row::single(Polarity::N, 10_000, 450, 24).build().unwrap();
        assert_eq!(cell.name, "hvnmos_w10000_l450_f24");
        assert_eq!(cell.devices.len(), 1);
        let d = &cell.devices[0];
        assert_eq!(d.size, Size::Mos { w: 240_000, l: 450, fingers: 24 });
        assert_eq!(d.nets, ["d", "g", "s", "b"]);
        assert_eq!(cell.flat_layer(GATPOLY).len(), 24);
    }

    #[test]
    fn an_odd_row_ends_on_its_drain() {
        let cell = Row::single(Polarity::N, 1000, 450, 3).build().unwrap();
        assert_eq!(cell.devices[0].size, Size::Mos { w: 3000, l: 450, fingers: 3 });
        assert_eq!(cell.devices[0].nets, ["d", "g", "s", "b"]);
    }

    #[test]
    fn dummies_are_shorted_to_the_strap() {
        let cell = Row::mirror(Polarity::P, 1000, 1000, 1).build().unwrap();
        let dummies: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with('D')).collect();
        assert_eq!(dummies.len(), 2);
        assert!(dummies.iter().all(|d| d.nets == ["s", "s", "s", "b"]));
    }

    #[test]
    fn rows_of_different_sizes_get_different_names() {
        let a = Row::single(Polarity::N, 1000, 450, 2).build().unwrap();
        let b = Row::single(Polarity::N, 1000, 500, 2).build().unwrap();
        let c = Row::mirror(Polarity::P, 1000, 1000, 3).build().unwrap();
        assert_eq!(a.name, "hvnmos_w1000_l450_f2");
        assert_eq!(b.name, "hvnmos_w1000_l500_f2");
        assert_eq!(c.name, "hvpmos_w1000_l1000_mirror3");
    }

    #[test]
    fn an_odd_mirror_has_its_output_fingers() {
        let cell = Row::mirror(Polarity::P, 1000, 1000, 3).build().unwrap();
        let sizes: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with('M')).map(|d| (d.name.as_str(), d.size)).collect();
        assert_eq!(sizes, [("MO", Size::Mos { w: 6000, l: 1000, fingers: 6 }), ("MI", Size::Mos { w: 2000, l: 1000, fingers: 2 })]);
    }

    #[test]
    fn the_pair_centroids_coincide() {
        let row = Row::common_centroid(Polarity::N, 2000, 1000, 4);
        let centroid = |device: &str| {
            let xs = row.finger_centres(device);
            xs.iter().sum::<Nm>() as f64 / xs.len() as f64
        };
        assert_eq!(row.finger_centres("MA").len(), 2);
        assert_eq!(row.finger_centres("MB").len(), 8);
        assert!((centroid("MA") - centroid("MB")).abs() < 0.5, "{} against {}", centroid("MA"), centroid("MB"));
        let cell = row.build().unwrap();
        let nets: Vec<_> = cell.devices.iter().map(|d| (d.name.as_str(), d.nets.join(" "))).collect();
        assert!(nets.contains(&("MA", "da g sa b".into())), "{nets:?}");
        assert!(nets.contains(&("MB", "db g sb b".into())), "{nets:?}");
        assert_eq!(cell.flat_layer(ACTIV).len(), 3, "a break on each side of MA");
        let dummies: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with('D')).collect();
        assert_eq!(dummies.len(), 2);
        assert!(dummies.iter().all(|d| d.nets == ["sb", "sb", "sb", "b"]));
    }

    #[test]
    fn the_activ_islands_keep_their_space() {
        let cell = Row::common_centroid(Polarity::N, 2000, 450, 2).build().unwrap();
        let mut islands = cell.flat_layer(ACTIV);
        islands.sort_by_key(|r| r.x0);
        for pair in islands.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, ACTIV_SPACE);
        }
    }

    #[test]
    fn a_break_at_an_end_or_between_one_net_is_refused() {
        let mut row = Row::single(Polarity::N, 1000, 450, 2);
        row.gates[0] = Gate::Break;
        assert!(row.build().unwrap_err().contains("break 0 must lie inside the row"));
        let mut row = Row::single(Polarity::N, 1000, 450, 4);
        row.gates[1] = Gate::Break;
        row.columns[2] = "s".into();
        row.columns[1] = "s".into();
        assert!(row.build().unwrap_err().contains("break 1 must lie inside the row"));
    }

    #[test]
    fn sizes_outside_the_rules_are_refused() {
        let short = Row::single(Polarity::N, 1000, 445, 1).build().unwrap_err();
        assert!(short.contains("gate length 445 nm"), "{short}");
        assert!(Row::single(Polarity::N, 1000, 450, 1).build().is_ok());
        assert!(Row::single(Polarity::P, 1000, 400, 1).build().is_ok());
        let narrow = Row::single(Polarity::N, 495, 450, 1).build().unwrap_err();
        assert!(narrow.contains("finger width 495 nm"), "{narrow}");
        let crowded = Row::common_centroid(Polarity::N, 1000, 450, 4).build().unwrap_err();
        assert!(crowded.contains("3 Metal2 straps do not fit"), "{crowded}");
    }
}
