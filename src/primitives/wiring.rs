//! Via stacks, and a routing channel in which each terminal is brought up to Metal3 and run sideways on
//! a stub to the Metal4 trunk of its net.

use std::collections::BTreeMap;

use crate::cell::{Cell, Terminal};
use crate::geometry::{snap_down, Nm, Rect};
use crate::tech::*;

pub const METALS: [Layer; 4] = [METAL1, METAL2, METAL3, METAL4];
pub const VIAS: [Layer; 3] = [VIA1, VIA2, VIA3];

pub const PAD: Nm = 390; // a landing pad of Metal2 or above that meets Mn.d on its own
pub const STUB: Nm = 300;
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

/// Cuts of `size` filling `area`, centred, `space` apart. Returns how many it drew, which is none where
/// the area is narrower than one cut.
pub fn cut_array(cell: &mut Cell, layer: Layer, size: Nm, space: Nm, area: Rect) -> usize {
    let pitch = size + space;
    let count = |length: Nm| if length < size { 0 } else { (length - size) / pitch + 1 };
    let (nx, ny) = (count(area.width()), count(area.height()));
    let start = |from: Nm, length: Nm, n: Nm| from + snap_down((length - size - (n - 1) * pitch).div_euclid(2));
    let (x0, y0) = (start(area.x0, area.width(), nx), start(area.y0, area.height(), ny));
    for i in 0..nx {
        for j in 0..ny {
            let (x, y) = (x0 + i * pitch, y0 + j * pitch);
            cell.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
    (nx * ny) as usize
}

/// A full array of vias of `layer` over `area`, centred, at the array space. Returns how many it drew.
pub fn via_array(cell: &mut Cell, layer: Layer, area: Rect) -> usize {
    cut_array(cell, layer, VIA_SIZE, VIA_ARRAY_SPACE, area)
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

    /// The left and right edges of the trunk of a net.
    pub fn trunk_edges(&self, net: &str) -> Result<(Nm, Nm), String> {
        let (x, width) = self.trunk(net)?;
        Ok((x - width / 2, x + width / 2))
    }

    /// Runs a wide Metal3 bar from the trunk of its net to the right end of `bar`, with a full array of
    /// Via3 where it crosses the trunk. The caller joins the bar to what it serves.
    pub fn connect_bar(&mut self, cell: &mut Cell, net: &str, bar: Rect) -> Result<(), String> {
        let (tx, tw) = self.trunk(net)?;
        let run = Rect::new(tx - tw / 2, bar.y0, bar.x1, bar.y1);
        for (other, rect) in &self.stubs {
            if other != net && rect.grow(MN_WIDE_SPACE).overlaps(&run) {
                return Err(format!("the bar of {net} and a stub of {other} collide near y = {} nm", bar.y0));
            }
        }
        let joint = Rect::new(tx - tw / 2, bar.y0, tx + tw / 2, bar.y1).grow(-VIA_ENDCAP);
        if via_array(cell, VIA3, joint) == 0 {
            return Err(format!("the bar of {net} at y = {} nm is too narrow for a Via3 on its trunk", bar.y0));
        }
        cell.add(METAL3, run);
        self.stubs.push((net.to_string(), run));
        let span = self.spans.entry(net.to_string()).or_insert((bar.y0, bar.y1));
        *span = (span.0.min(bar.y0), span.1.max(bar.y1));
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Direction;

    #[test]
    fn a_via_array_fills_what_fits() {
        let mut cell = Cell::new("vias");
        assert_eq!(via_array(&mut cell, VIA3, Rect::new(0, 0, VIA_SIZE, VIA_SIZE)), 1);
        let two = 2 * VIA_SIZE + VIA_ARRAY_SPACE;
        assert_eq!(via_array(&mut cell, VIA3, Rect::new(0, 0, two, two)), 4);
        assert_eq!(via_array(&mut cell, VIA3, Rect::new(0, 0, two - 5, two)), 2);
        assert_eq!(via_array(&mut cell, VIA3, Rect::new(0, 0, VIA_SIZE - 5, two)), 0);
        assert!(cell.shapes.iter().all(|s| s.rect.width() == VIA_SIZE && s.rect.height() == VIA_SIZE));
    }

    #[test]
    fn a_bar_reaches_its_trunk_and_stretches_it() {
        let mut cell = Cell::new("bars");
        cell.port("a", Direction::InOut);
        let mut channel = Channel::new(&[("a", 2000), ("b", 600)], 0);
        channel.connect_bar(&mut cell, "a", Rect::new(5000, 10_000, 9000, 13_000)).unwrap();
        let (left, right) = channel.trunk_edges("a").unwrap();
        assert_eq!((left, right), (-2240, -240));
        let metal3 = cell.flat_layer(METAL3);
        assert_eq!(metal3, [Rect::new(left, 10_000, 9000, 13_000)]);
        let vias = cell.flat_layer(VIA3);
        assert!(!vias.is_empty() && vias.iter().all(|v| Rect::new(left, 10_000, right, 13_000).grow(-VIA_ENDCAP).contains(v)));
        channel.finish(&mut cell).unwrap_or_else(|e| assert_eq!(e, "the trunk of b joins nothing"));
        let trunk = cell.flat_layer(METAL4)[0];
        assert!(trunk.y0 < 10_000 && trunk.y1 > 13_000, "{trunk}");
    }

    #[test]
    fn a_bar_that_meets_another_net_or_holds_no_via_fails() {
        let mut cell = Cell::new("bars");
        let mut channel = Channel::new(&[("a", 2000), ("b", 600)], 0);
        channel.connect_bar(&mut cell, "a", Rect::new(5000, 10_000, 9000, 13_000)).unwrap();
        let close = channel.connect_bar(&mut cell, "b", Rect::new(5000, 13_000 + MN_WIDE_SPACE - 5, 9000, 14_000)).unwrap_err();
        assert!(close.contains("the bar of b and a stub of a collide"), "{close}");
        assert!(channel.connect_bar(&mut cell, "b", Rect::new(5000, 13_000 + MN_WIDE_SPACE, 9000, 14_000)).is_ok());
        let thin = channel.connect_bar(&mut cell, "a", Rect::new(5000, 20_000, 9000, 20_000 + VIA_SIZE + 2 * VIA_ENDCAP - 5)).unwrap_err();
        assert!(thin.contains("too narrow for a Via3"), "{thin}");
        assert!(channel.connect_bar(&mut cell, "c", Rect::new(5000, 30_000, 9000, 31_000)).unwrap_err().contains("no trunk for c"));
    }
}
