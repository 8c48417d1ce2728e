//! The group list names each MOS group with the bounding box of every member, and each cap array with
//! its grid of live units, in the top cell's coordinates and in um. The layout check reads it.

use crate::cell::{Cell, Guarded, Model};
use crate::geometry::{um, Rect};

fn corners(r: &Rect) -> String {
    format!("{:.3} {:.3} {:.3} {:.3}", um(r.x0), um(r.y0), um(r.x1), um(r.y1))
}

pub fn list(cell: &Cell) -> String {
    let mut text = format!("# {}: mos group model x0 y0 x1 y1, caps group cols rows pitch_x pitch_y unit_w unit_h x0 y0 x1 y1 (um)\n", cell.name);
    for part in cell.flat_guarded() {
        match part {
            Guarded::Mos { group, model, members } => {
                let model = match model {
                    Model::HvNmos => "nmos",
                    Model::HvPmos => "pmos",
                    other => panic!("{}: group {group} holds {other:?}, which no guard ring serves", cell.name),
                };
                for member in members {
                    text.push_str(&format!("mos {group} {model} {}\n", corners(&member)));
                }
            }
            Guarded::Caps { group, cols, rows, pitch, unit, live } => {
                text.push_str(&format!(
                    "caps {group} {cols} {rows} {:.3} {:.3} {:.3} {:.3} {}\n",
                    um(pitch.0),
                    um(pitch.1),
                    um(unit.0),
                    um(unit.1),
                    corners(&live)
                ));
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::mos::Polarity;

    #[test]
    fn a_device_cell_lists_its_group() {
        let cell = crate::blocks::testcells::device("tc_hvpmos", Polarity::P, 2).unwrap();
        let text = list(&cell);
        let lines: Vec<_> = text.lines().skip(1).collect();
        assert_eq!(lines.len(), 1, "{text}");
        assert!(lines[0].starts_with("mos tc_hvpmos pmos "), "{text}");
    }

    #[test]
    fn a_cap_array_lists_its_live_grid() {
        let array = crate::primitives::mim::CapArray { unit: 5000, cols: 2, rows: 1, groups: vec![("a".into(), 1), ("b".into(), 1)] };
        let text = list(&array.build().unwrap());
        let lines: Vec<_> = text.lines().skip(1).collect();
        assert_eq!(lines, ["caps cmim_u5000_2x1_1_1 2 1 6.800 7.250 5.000 5.000 6.800 7.250 18.600 12.250"], "{text}");
    }
}
