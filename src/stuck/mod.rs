pub mod open;
pub mod vth;
