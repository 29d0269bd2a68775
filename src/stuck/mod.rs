//! Permanent faults

pub mod coverage;
pub mod on;
pub mod open;
pub mod open_run;
pub mod vth;
