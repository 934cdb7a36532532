pub mod budget;
pub mod gradient;
pub mod rings;
