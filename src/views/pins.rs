//! The pin list gives each port with its direction and the labelled shapes that carry it, in um.

use crate::cell::Cell;
use crate::geometry::um;

pub fn list(cell: &Cell) -> String {
    let mut text = format!("# {}: port direction layer x0 y0 x1 y1 (um)\n", cell.name);
    for port in &cell.ports {
        let shapes: Vec<_> = cell.pins.iter().filter(|p| p.port == port.name).collect();
        if shapes.is_empty() {
            text.push_str(&format!("{} {} - - - - -\n", port.name, port.direction));
        }
        for pin in shapes {
            let r = pin.rect;
            text.push_str(&format!(
                "{} {} {}/{} {:.3} {:.3} {:.3} {:.3}\n",
                port.name, port.direction, pin.metal.number, pin.metal.datatype, um(r.x0), um(r.y0), um(r.x1), um(r.y1)
            ));
        }
    }
    text
}
