pub mod budget;
pub mod gradient;
pub mod order;
pub mod rings;
