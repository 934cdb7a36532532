pub mod checks;
pub mod compile;
pub mod description;
pub mod geometry;
pub mod netlist;
pub mod primitives;
pub mod tech;
pub mod views;
