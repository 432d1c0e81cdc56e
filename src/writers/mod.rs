// View writers

pub mod gds;
pub mod lef;
pub mod mag;
