//! Layout primitives. Each returns a cell that carries its own devices, shapes and terminals.

pub mod guard;
pub mod logic;
pub mod mim;
pub mod mos;
pub mod rom;
pub mod serpentine;
pub mod wiring;
