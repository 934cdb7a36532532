pub mod floorplan;
pub mod sequence;
pub mod search;
pub mod tiler;
