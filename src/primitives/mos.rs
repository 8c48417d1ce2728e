//! Rows of hv MOS fingers on one strip of Activ.
//!
//! Gates are vertical. The shared net of the row is strapped on Metal1 below the strip, the gate net on
//! Metal1 above it, and every other diffusion net on its own Metal2 strap across the strip.

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Direction, Model, Size};
use crate::geometry::{Nm, Rect};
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

/// One gate of the row: a finger of the named device, or a dummy tied to the strapped net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Gate {
    Finger(String),
    Dummy,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub name: String,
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
}

// drawn distances of the row
const END_DIFF: Nm = CONT_IN_ACTIV + CONT_SIZE + ACTIV_CONT_TO_POLY; // 340, edge of Activ to the first gate
const INNER_DIFF: Nm = 2 * ACTIV_CONT_TO_POLY + CONT_SIZE; // 380, between gates
const STRIP: Nm = 260; // Metal1 over a column, wide enough for Via1
const CONT_PITCH: Nm = CONT_SIZE + CONT_SPACE;
const LOW_STRAP: (Nm, Nm) = (-520, -220);
const GATE_CONT_GAP: Nm = 250; // Activ to the gate contacts, so the gate strap clears the columns by 0.22 um
const M2_STRAP: Nm = 300;
const M2_PITCH: Nm = M2_STRAP + MN_WIDE_SPACE;

fn gate_x(row: &Row, k: usize) -> Nm {
    END_DIFF + k as Nm * (row.l + INNER_DIFF)
}

fn column_centre(row: &Row, i: usize) -> Nm {
    if i == 0 {
        CONT_IN_ACTIV + CONT_SIZE / 2
    } else {
        gate_x(row, i - 1) + row.l + ACTIV_CONT_TO_POLY + CONT_SIZE / 2
    }
}

/// Contact positions along a span, centred, at least one.
fn spread(from: Nm, to: Nm) -> Vec<Nm> {
    let count = ((to - from - CONT_SIZE) / CONT_PITCH + 1).max(1);
    let used = CONT_SIZE + (count - 1) * CONT_PITCH;
    let start = from + ((to - from - used) / 2 / 5) * 5;
    (0..count).map(|k| start + k * CONT_PITCH).collect()
}

impl Row {
    /// A row of one device with its source on both ends, as many fingers as given.
    pub fn single(name: &str, polarity: Polarity, finger_w: Nm, l: Nm, fingers: usize, device: &str) -> Row {
        let gates = vec![Gate::Finger(device.to_string()); fingers];
        let columns = (0..=fingers).map(|i| if i % 2 == 0 { "s" } else { "d" }.to_string()).collect();
        Row { name: name.to_string(), polarity, finger_w, l, gates, columns, strap: "s".into(), gate: "g".into(), body: "b".into() }
    }

    /// Fingers in pairs that share a drain, each pair given by its device and drain, between sources,
    /// with a dummy at each end.
    pub fn paired(name: &str, polarity: Polarity, finger_w: Nm, l: Nm, pairs: &[(&str, &str)], gate: &str, source: &str, body: &str) -> Row {
        let mut gates = vec![Gate::Dummy];
        let mut columns = vec![source.to_string(), source.to_string()];
        for (device, drain) in pairs {
            gates.extend([Gate::Finger(device.to_string()), Gate::Finger(device.to_string())]);
            columns.extend([drain.to_string(), source.to_string()]);
        }
        gates.push(Gate::Dummy);
        columns.push(source.to_string());
        Row { name: name.into(), polarity, finger_w, l, gates, columns, strap: source.into(), gate: gate.into(), body: body.into() }
    }

    /// A current mirror of `ratio` output pairs to one input pair, the input in the middle and dummies at
    /// both ends. Ports: d1 (the input's drain), d2 (the output's), g, s, b.
    pub fn mirror(name: &str, polarity: Polarity, finger_w: Nm, l: Nm, ratio: usize, input: &str, output: &str) -> Row {
        let mut pairs = vec![(output, "d2"); ratio / 2];
        pairs.push((input, "d1"));
        pairs.extend(vec![(output, "d2"); ratio - ratio / 2]);
        Row::paired(name, polarity, finger_w, l, &pairs, "g", "s", "b")
    }

    fn check(&self) -> Result<(), String> {
        let who = &self.name;
        if self.columns.len() != self.gates.len() + 1 {
            return Err(format!("{who}: {} gates need {} diffusion columns", self.gates.len(), self.gates.len() + 1));
        }
        if self.l < self.polarity.lmin() || self.l % 5 != 0 {
            return Err(format!("{who}: gate length {} nm is under the hv minimum or off the grid", self.l));
        }
        if self.finger_w < 500 || self.finger_w % 5 != 0 {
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
                    _ => return Err(format!("{}: device {name} touches more than two diffusion nets", self.name)),
                };
                Ok((name, [d, self.gate.clone(), s, self.body.clone()], *fingers))
            })
            .collect()
    }

    pub fn width(&self) -> Nm {
        gate_x(self, self.gates.len() - 1) + self.l + END_DIFF
    }

    pub fn build(&self) -> Result<Rc<Cell>, String> {
        self.check()?;
        let mut cell = Cell::new(self.name.clone());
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
        let activ = Rect::new(0, 0, width, w);
        cell.add(ACTIV, activ);

        // gates
        let mut strap_span: Option<(Nm, Nm)> = None;
        for (k, gate) in self.gates.iter().enumerate() {
            let x = gate_x(self, k);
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
            let y0 = (m2_base + j * M2_PITCH) / 5 * 5;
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
        let least = crate::geometry::snap_up((M1_AREA / STRIP as i128) as Nm + 1);
        low = low.min((w / 2 - least / 2) / 5 * 5);
        high = high.max(low + least);
        for (i, net) in self.columns.iter().enumerate() {
            let cx = column_centre(self, i);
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
            return Err(format!("{}: the column strips do not fit on fingers {} nm wide", self.name, w));
        }
        let low = Rect::new(column_centre(self, 0) - STRIP / 2, LOW_STRAP.0, column_centre(self, self.columns.len() - 1) + STRIP / 2, LOW_STRAP.1);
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
        let cell = Row::single("probe_n", Polarity::N, 10_000, 450, 24, "MN1").build().unwrap();
        assert_eq!(cell.devices.len(), 1);
        let d = &cell.devices[0];
        assert_eq!(d.size, Size::Mos { w: 240_000, l: 450, fingers: 24 });
        assert_eq!(d.nets, ["d", "g", "s", "b"]);
        assert_eq!(cell.flat_layer(GATPOLY).len(), 24);
    }

    #[test]
    fn dummies_are_shorted_to_the_strap() {
        let row = Row {
            name: "probe_dummy".into(),
            polarity: Polarity::P,
            finger_w: 1000,
            l: 1000,
            gates: vec![Gate::Dummy, Gate::Finger("A".into()), Gate::Finger("A".into()), Gate::Dummy],
            columns: ["s", "s", "d", "s", "s"].map(String::from).to_vec(),
            strap: "s".into(),
            gate: "g".into(),
            body: "b".into(),
        };
        let cell = row.build().unwrap();
        let dummies: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with('D')).collect();
        assert_eq!(dummies.len(), 2);
        assert!(dummies.iter().all(|d| d.nets == ["s", "s", "s", "b"]));
    }

    #[test]
    fn sizes_outside_the_rules_are_refused() {
        let short = Row::single("probe_short", Polarity::N, 1000, 445, 1, "M").build().unwrap_err();
        assert!(short.contains("gate length 445 nm"), "{short}");
        assert!(Row::single("probe_min", Polarity::N, 1000, 450, 1, "M").build().is_ok());
        assert!(Row::single("probe_pmin", Polarity::P, 1000, 400, 1, "M").build().is_ok());
        let narrow = Row::single("probe_narrow", Polarity::N, 495, 450, 1, "M").build().unwrap_err();
        assert!(narrow.contains("finger width 495 nm"), "{narrow}");
    }
}
