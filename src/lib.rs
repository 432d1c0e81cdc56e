// switchslice crate

pub mod build;
pub mod cells;
pub mod characterise;
pub mod circuit;
pub mod geom;
pub mod lefcheck;
pub mod model;
pub mod rules;
pub mod slice;
pub mod template;
pub mod tilecheck;
pub mod tile;
pub mod writers;
