//! Via stacks, and a routing channel in which each terminal is brought up to Metal3 and run sideways on
//! a stub to the Metal4 trunk of its net.

use std::collections::BTreeMap;

use crate::cell::{Cell, Terminal};
use crate::geometry::{snap_down, Nm, Rect};
use crate::tech::*;

pub const METALS: [Layer; 4] = [METAL1, METAL2, METAL3, METAL4];
pub const VIAS: [Layer; 3] = [VIA1, VIA2, VIA3];

const PAD: Nm = 390; // a landing pad of Metal2 or above that meets Mn.d on its own
const STUB: Nm = 300;
const TRUNK_END: Nm = 1000; // beyond the outermost stub
const PIN_LENGTH: Nm = 1000;

fn level(layer: Layer) -> usize {
    METALS.iter().position(|m| *m == layer).unwrap_or_else(|| panic!("{layer:?} is not a routing metal"))
}

const VIA_PITCH: Nm = VIA_SIZE + VIA_SPACE;
/// The most vias set side by side at one joint.
const MOST_CUTS: Nm = 4;

/// A row of `cuts` vias at each level from one metal up to another, the first centred on (x, y), with
/// a pad on each metal in between. The two end metals must already cover the vias.
pub fn via_stack(cell: &mut Cell, x: Nm, y: Nm, cuts: Nm, from: Layer, to: Layer) {
    let (a, b) = (level(from), level(to));
    let last = x + (cuts - 1) * VIA_PITCH;
    for k in a..b {
        for c in 0..cuts {
            let cx = x + c * VIA_PITCH;
            cell.add(VIAS[k], Rect::new(cx - VIA_SIZE / 2, y - VIA_SIZE / 2, cx + VIA_SIZE / 2, y + VIA_SIZE / 2));
        }
        if k + 1 < b {
            cell.add(METALS[k + 1], Rect::new(x - PAD / 2, y - PAD / 2, last + PAD / 2, y + PAD / 2));
        }
    }
}

/// How many vias fit side by side from the first at x, within `right` less the end cap.
fn cuts_within(x: Nm, right: Nm) -> Nm {
    ((right - VIA_ENDCAP - VIA_SIZE / 2 - x) / VIA_PITCH + 1).clamp(1, MOST_CUTS)
}

/// Vertical trunks on Metal4 left of everything, one for each net, fed by Metal3 stubs.
pub struct Channel {
    trunks: Vec<(String, Nm, Nm)>,
    spans: BTreeMap<String, (Nm, Nm)>,
    stubs: Vec<(String, Rect)>,
}

impl Channel {
    /// Trunks of the given widths, placed leftwards from `right`.
    pub fn new(nets: &[(&str, Nm)], right: Nm) -> Channel {
        assert!(nets.iter().all(|(_, w)| *w >= 300), "a trunk must be at least 0.3 um wide to hold its vias");
        let mut x = right;
        let mut trunks = Vec::new();
        for (net, width) in nets {
            let centre = snap_down(x - MN_WIDE_SPACE - width / 2);
            trunks.push((net.to_string(), centre, *width));
            x = centre - width / 2;
        }
        Channel { trunks, spans: BTreeMap::new(), stubs: Vec::new() }
    }

    fn trunk(&self, net: &str) -> Result<(Nm, Nm), String> {
        self.trunks.iter().find(|t| t.0 == net).map(|t| (t.1, t.2)).ok_or_else(|| format!("the channel has no trunk for {net}"))
    }

    /// Joins a terminal to its net's trunk, with vias side by side from a point inside the terminal at `x`.
    pub fn connect_at(&mut self, cell: &mut Cell, net: &str, terminal: &Terminal, x: Nm) -> Result<(), String> {
        let (tx, tw) = self.trunk(net)?;
        let y = snap_down(terminal.rect.centre().y);
        if x - VIA_SIZE / 2 - 10 < terminal.rect.x0 || x + VIA_SIZE / 2 + 10 > terminal.rect.x1 {
            return Err(format!("a via at x = {x} nm falls off the terminal {} of {net}", terminal.rect));
        }
        let cuts = cuts_within(x, terminal.rect.x1);
        let stub = Rect::new(tx - tw / 2, y - STUB / 2, x + (cuts - 1) * VIA_PITCH + VIA_SIZE / 2 + VIA_ENDCAP, y + STUB / 2);
        for (other, rect) in &self.stubs {
            if other != net && rect.grow(MN_WIDE_SPACE).overlaps(&stub) {
                return Err(format!("the stubs of {net} and {other} collide near y = {y} nm"));
            }
        }
        via_stack(cell, x, y, cuts, terminal.layer, METAL3);
        cell.add(METAL3, stub);
        let trunk_cuts = cuts_within(tx - tw / 2 + VIA_ENDCAP + VIA_SIZE / 2, tx + tw / 2);
        let first = tx - (trunk_cuts - 1) * VIA_PITCH / 2;
        via_stack(cell, snap_down(first), y, trunk_cuts, METAL3, METAL4);
        self.stubs.push((net.to_string(), stub));
        let span = self.spans.entry(net.to_string()).or_insert((y, y));
        *span = (span.0.min(y), span.1.max(y));
        Ok(())
    }

    /// Joins a terminal to its trunk from near the terminal's left end.
    pub fn connect(&mut self, cell: &mut Cell, net: &str, terminal: &Terminal) -> Result<(), String> {
        let x = snap_down(terminal.rect.x0 + VIA_SIZE / 2 + VIA_ENDCAP + 5) + 5;
        self.connect_at(cell, net, terminal, x)
    }

    /// Draws the trunks, and labels the upper end of each trunk whose net is a port of the cell.
    pub fn finish(&self, cell: &mut Cell) -> Result<(), String> {
        for (net, x, width) in &self.trunks {
            let (y0, y1) = *self.spans.get(net).ok_or_else(|| format!("the trunk of {net} joins nothing"))?;
            let rect = Rect::new(x - width / 2, y0 - TRUNK_END, x + width / 2, y1 + TRUNK_END);
            cell.add(METAL4, rect);
            if cell.has_port(net) {
                cell.pin(net, METAL4, Rect::new(rect.x0, rect.y1 - PIN_LENGTH, rect.x1, rect.y1));
            }
        }
        Ok(())
    }
}
