//! The views written from a cell's description.

pub mod gds;
pub mod groups;
pub mod pins;
pub mod spice;
