//! The project's own netlister writes one .subckt for each cell, children first.

use std::fmt::Write;
use std::rc::Rc;

use crate::cell::{Cell, Device, Size};
use crate::geometry::Nm;

/// A length in nm written in micrometres, with no trailing zeros.
pub fn micro(value: Nm) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

pub fn device_line(device: &Device) -> String {
    let sizes = match device.size {
        Size::Mos { w, l, fingers } => format!("w={} l={} ng={}", micro(w), micro(l), fingers),
        Size::Res { w, l } | Size::Cap { w, l } => format!("w={} l={}", micro(w), micro(l)),
    };
    format!("X{} {} {} {}", device.name, device.nets.join(" "), device.model.spice_name(), sizes)
}

pub fn subcircuit(cell: &Cell) -> String {
    let mut text = String::new();
    let ports: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    writeln!(text, ".subckt {} {}", cell.name, ports.join(" ")).unwrap();
    for device in &cell.devices {
        writeln!(text, "{}", device_line(device)).unwrap();
    }
    for inst in &cell.instances {
        writeln!(text, "X{} {} {}", inst.name, inst.nets.join(" "), inst.cell.name).unwrap();
    }
    writeln!(text, ".ends {}", cell.name).unwrap();
    text
}

/// The netlist of a top cell with every subcircuit below it.
pub fn netlist(top: &Rc<Cell>) -> Result<String, String> {
    let mut text = format!("* {}, written by achxo build from the cell's description\n", top.name);
    for cell in top.hierarchy()? {
        text.push('\n');
        text.push_str(&subcircuit(&cell));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Cell, Direction, Model, Size};
    use std::rc::Rc;

    #[test]
    fn a_device_line_carries_its_sizes() {
        let mut cell = Cell::new("amp");
        for port in ["xo", "xi", "vss"] {
            cell.port(port, Direction::InOut);
        }
        cell.device("MN1", Model::HvNmos, Size::Mos { w: 240_000, l: 450, fingers: 24 }, &["xo", "xi", "vss", "vss"]);
        cell.device("RF0", Model::Rhigh, Size::Res { w: 500, l: 18_000 }, &["xi", "xo", "vss"]);
        let text = netlist(&Rc::new(cell)).unwrap();
        assert!(text.contains("\n.subckt amp xo xi vss\n"), "{text}");
        assert!(text.contains("\nXMN1 xo xi vss vss sg13_hv_nmos w=240u l=0.45u ng=24\n"), "{text}");
        assert!(text.contains("\nXRF0 xi xo vss rhigh w=0.5u l=18u\n"), "{text}");
    }

    #[test]
    fn a_mim_capacitor_has_its_top_plate_first() {
        let mut cell = Cell::new("caps");
        cell.port("top", Direction::InOut);
        cell.port("bot", Direction::InOut);
        cell.device("C0", Model::CapCmim, Size::Cap { w: 18_800, l: 18_800 }, &["top", "bot"]);
        let text = netlist(&Rc::new(cell)).unwrap();
        assert!(text.contains("\nXC0 top bot cap_cmim w=18.8u l=18.8u\n"), "{text}");
    }

    #[test]
    #[should_panic(expected = "device C0 needs 2 nets")]
    fn a_mim_capacitor_takes_two_nets() {
        let mut cell = Cell::new("caps");
        cell.device("C0", Model::CapCmim, Size::Cap { w: 18_800, l: 18_800 }, &["top", "bot", "vss"]);
    }

    #[test]
    fn lengths_are_written_in_micrometres() {
        assert_eq!(micro(450), "0.45u");
        assert_eq!(micro(2_000), "2u");
        assert_eq!(micro(5), "0.005u");
    }

    #[test]
    fn children_come_before_their_parent_and_only_once() {
        let mut leaf = Cell::new("leaf");
        leaf.port("a", Direction::InOut);
        let leaf = Rc::new(leaf);
        let mut top = Cell::new("top");
        top.port("x", Direction::InOut);
        top.place("u1", &leaf, crate::geometry::Place::at(0, 0), &["x"]);
        top.place("u2", &leaf, crate::geometry::Place::at(10, 0), &["x"]);
        let text = netlist(&Rc::new(top)).unwrap();
        assert_eq!(text.matches(".subckt leaf").count(), 1);
        assert!(text.find(".subckt leaf").unwrap() < text.find(".subckt top").unwrap());
        assert!(text.contains("Xu2 x leaf"));
    }
}
