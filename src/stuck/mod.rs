pub mod vth;
