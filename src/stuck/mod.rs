//! Permanent faults

pub mod coverage;
pub mod on;
