//! The one description of a cell, from which every view is written.

use std::fmt;
use std::rc::Rc;

use crate::geometry::{bounds, Nm, Place, Rect};
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    InOut,
    Supply,
}

impl fmt::Display for Direction {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::InOut => "inout",
            Direction::Supply => "supply",
        })
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// The kit's devices that the library draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    HvNmos,
    HvPmos,
    Rhigh,
    Rppd,
    CapCmim,
}

impl Model {
    pub fn spice_name(&self) -> &'static str {
        match self {
            Model::HvNmos => "sg13_hv_nmos",
            Model::HvPmos => "sg13_hv_pmos",
            Model::Rhigh => "rhigh",
            Model::Rppd => "rppd",
            Model::CapCmim => "cap_cmim",
        }
    }

    /// Terminal count in the kit's subcircuit: d g s b for MOS, ends and body for resistors, the top
    /// plate and then the bottom plate for a MIM capacitor.
    pub fn terminals(&self) -> usize {
        match self {
            Model::HvNmos | Model::HvPmos => 4,
            Model::Rhigh | Model::Rppd => 3,
            Model::CapCmim => 2,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Size {
    /// Total width over all fingers, gate length and finger count.
    Mos { w: Nm, l: Nm, fingers: u32 },
    /// Body width and length between the salicide blocks.
    Res { w: Nm, l: Nm },
    /// Width and length of the MIM layer.
    Cap { w: Nm, l: Nm },
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: Model,
    pub size: Size,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub place: Place,
    /// Nets of the parent, in the order of the child's ports.
    pub nets: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A labelled pin on a metal: the drawing, the pin shape and the text all sit on this rectangle.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub port: String,
    pub metal: Layer,
    pub rect: Rect,
}

/// A place where a parent may connect to one of the cell's ports, in the cell's own coordinates.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub port: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A part of the cell that the layout check holds to its ring, in the cell's own coordinates.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Guarded {
    /// A group of MOS rows of one model, each given by its bounding box, that must lie inside one
    /// closed guard ring of the kind the model needs.
    Mos { group: String, model: Model, members: Vec<Rect> },
    /// A cap_cmim array whose live units, `cols` by `rows` at the given pitch, must be surrounded by a
    /// ring of dummy units one unit wide. `live` spans the MIM of the live units.
    Caps { group: String, cols: usize, rows: usize, pitch: (Nm, Nm), unit: (Nm, Nm), live: Rect },
}

impl Guarded {
    /// The part as a parent sees it through the instance `instance`, whose name goes before the group's,
    /// so that two instances of one cell keep their groups apart.
    fn placed(&self, instance: &str, place: &Place) -> Guarded {
        match self {
            Guarded::Mos { group, model, members } => {
                Guarded::Mos { group: format!("{instance}/{group}"), model: *model, members: members.iter().map(|r| place.rect(r)).collect() }
            }
            Guarded::Caps { group, cols, rows, pitch, unit, live } => {
                Guarded::Caps { group: format!("{instance}/{group}"), cols: *cols, rows: *rows, pitch: *pitch, unit: *unit, live: place.rect(live) }
            }
        }
    }
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub terminals: Vec<Terminal>,
    pub guarded: Vec<Guarded>,
    /// The boundary that a tiler abuts by, where it differs from the bounding box of the shapes.
    pub outline: Option<Rect>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn port(&mut self, name: &str, direction: Direction) {
        assert!(!self.has_port(name), "{}: port {} given twice", self.name, name);
        self.ports.push(Port { name: name.to_string(), direction });
    }

    pub fn has_port(&self, name: &str) -> bool {
        self.ports.iter().any(|p| p.name == name)
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.width() > 0 && rect.height() > 0, "{}: empty shape {} on {:?}", self.name, rect, layer);
        assert!(rect.on_grid(), "{}: shape {} on {:?} is off the 5 nm grid", self.name, rect, layer);
        self.shapes.push(Shape { layer, rect });
    }

    pub fn device(&mut self, name: &str, model: Model, size: Size, nets: &[&str]) {
        assert_eq!(nets.len(), model.terminals(), "{}: device {} needs {} nets", self.name, name, model.terminals());
        self.devices.push(Device { name: name.to_string(), model, size, nets: nets.iter().map(|n| n.to_string()).collect() });
    }

    /// Places a child and connects its ports, in order, to nets of this cell.
    pub fn place(&mut self, name: &str, cell: &Rc<Cell>, place: Place, nets: &[&str]) -> usize {
        assert_eq!(nets.len(), cell.ports.len(), "{}: instance {} of {} needs {} nets", self.name, name, cell.name, cell.ports.len());
        self.instances.push(Instance { name: name.to_string(), cell: Rc::clone(cell), place, nets: nets.iter().map(|n| n.to_string()).collect() });
        self.instances.len() - 1
    }

    /// Places a child, connecting each of its ports by name. Every port must be given once.
    pub fn place_named(&mut self, name: &str, cell: &Rc<Cell>, place: Place, map: &[(&str, &str)]) -> usize {
        for (port, _) in map {
            assert!(cell.has_port(port), "{}: {} has no port {}", self.name, cell.name, port);
        }
        let nets: Vec<&str> = cell
            .ports
            .iter()
            .map(|p| {
                let found: Vec<_> = map.iter().filter(|(port, _)| *port == p.name).collect();
                assert_eq!(found.len(), 1, "{}: port {} of instance {} must be connected once", self.name, p.name, name);
                found[0].1
            })
            .collect();
        self.place(name, cell, place, &nets)
    }

    /// A labelled pin; its metal is drawn too.
    pub fn pin(&mut self, port: &str, metal: Layer, rect: Rect) {
        assert!(self.has_port(port), "{}: pin for unknown port {}", self.name, port);
        self.add(metal, rect);
        self.pins.push(Pin { port: port.to_string(), metal, rect });
    }

    pub fn terminal(&mut self, port: &str, layer: Layer, rect: Rect) {
        self.terminals.push(Terminal { port: port.to_string(), layer, rect });
    }

    /// The first terminal of a port of the child instance, in this cell's coordinates.
    pub fn terminal_of(&self, instance: usize, port: &str) -> Terminal {
        self.terminals_of(instance, port).into_iter().next().unwrap_or_else(|| {
            panic!("{}: instance {} has no terminal {}", self.name, self.instances[instance].name, port)
        })
    }

    pub fn terminals_of(&self, instance: usize, port: &str) -> Vec<Terminal> {
        let inst = &self.instances[instance];
        inst.cell
            .terminals
            .iter()
            .filter(|t| t.port == port)
            .map(|t| Terminal { port: t.port.clone(), layer: t.layer, rect: inst.place.rect(&t.rect) })
            .collect()
    }

    /// Every shape of the cell and its children, in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut found = self.shapes.clone();
        for inst in &self.instances {
            found.extend(inst.cell.flat_shapes().into_iter().map(|s| Shape { layer: s.layer, rect: inst.place.rect(&s.rect) }));
        }
        found
    }

    pub fn flat_layer(&self, layer: Layer) -> Vec<Rect> {
        self.flat_shapes().into_iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    pub fn bbox(&self) -> Rect {
        let shapes = self.flat_shapes();
        bounds(shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    /// Every guarded part of the cell and its children, in this cell's coordinates.
    pub fn flat_guarded(&self) -> Vec<Guarded> {
        let mut found = self.guarded.clone();
        for inst in &self.instances {
            found.extend(inst.cell.flat_guarded().iter().map(|g| g.placed(&inst.name, &inst.place)));
        }
        found
    }

    /// This cell and every cell below it, each once, children first.
    /// GDS and SPICE keep one cell of a name, so two different cells under one name are an error.
    pub fn hierarchy(self: &Rc<Cell>) -> Result<Vec<Rc<Cell>>, String> {
        fn same(a: &Cell, b: &Cell) -> bool {
            let placed = |c: &Cell| c.instances.iter().map(|i| (i.name.clone(), i.cell.name.clone(), i.place, i.nets.clone())).collect::<Vec<_>>();
            a.shapes == b.shapes && a.devices == b.devices && a.ports == b.ports && a.pins == b.pins && a.outline == b.outline && placed(a) == placed(b)
        }
        fn walk(cell: &Rc<Cell>, order: &mut Vec<Rc<Cell>>) -> Result<(), String> {
            for inst in &cell.instances {
                walk(&inst.cell, order)?;
            }
            match order.iter().find(|c| c.name == cell.name) {
                None => order.push(Rc::clone(cell)),
                Some(known) if Rc::ptr_eq(known, cell) || same(known, cell) => {}
                Some(_) => return Err(format!("two different cells are both called {}", cell.name)),
            }
            Ok(())
        }
        let mut order = Vec::new();
        walk(self, &mut order)?;
        Ok(order)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::mos::{Polarity, Row};

    fn holder(name: &str, children: &[Rc<Cell>]) -> Rc<Cell> {
        let mut top = Cell::new(name);
        top.port("b", Direction::Supply);
        for (k, child) in children.iter().enumerate() {
            let nets: Vec<&str> = child.ports.iter().map(|_| "b").collect();
            top.place(&format!("u{k}"), child, Place::at(0, 10_000 * k as Nm), &nets);
        }
        Rc::new(top)
    }

    #[test]
    fn two_rows_of_different_sizes_do_not_clash() {
        let a = Row::single(Polarity::N, 1000, 450, 2).build().unwrap();
        let b = Row::single(Polarity::N, 2000, 450, 2).build().unwrap();
        let order = holder("top", &[a, b]).hierarchy().unwrap();
        let names: Vec<_> = order.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["hvnmos_w1000_l450_f2", "hvnmos_w2000_l450_f2", "top"]);
    }

    #[test]
    fn a_clash_of_names_is_an_error_that_names_the_cell() {
        let a = Row::single(Polarity::N, 1000, 450, 2).build().unwrap();
        let mut b = (*Row::single(Polarity::N, 2000, 450, 2).build().unwrap()).clone();
        b.name = a.name.clone();
        let error = holder("top", &[a, Rc::new(b)]).hierarchy().unwrap_err();
        assert_eq!(error, "two different cells are both called hvnmos_w1000_l450_f2");
    }

    #[test]
    fn one_cell_placed_twice_is_written_once() {
        let a = Row::single(Polarity::N, 1000, 450, 2).build().unwrap();
        let order = holder("top", &[Rc::clone(&a), a]).hierarchy().unwrap();
        assert_eq!(order.len(), 2);
    }

    #[test]
    fn guarded_parts_follow_their_placement() {
        let mut child = Cell::new("child");
        child.guarded.push(Guarded::Mos { group: "g".into(), model: Model::HvNmos, members: vec![Rect::new(0, 10, 100, 20)] });
        let child = Rc::new(child);
        let mut top = Cell::new("top");
        top.place("u", &child, Place::mirrored(1000, 0), &[]);
        let found = top.flat_guarded();
        assert_eq!(found, [Guarded::Mos { group: "u/g".into(), model: Model::HvNmos, members: vec![Rect::new(1000, -20, 1100, -10)] }]);
    }
}
