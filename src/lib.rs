//! SHARQ: critical charges of single-event transients in sg13g2_stdcell cells

pub mod cell;
pub mod deck;
pub mod histogram;
pub mod kit;
pub mod liberty;
pub mod listing;
pub mod logic;
pub mod map;
pub mod netlist;
pub mod nodes;
pub mod operating_point;
pub mod paths;
pub mod plot;
pub mod rank;
pub mod replay;
pub mod results;
pub mod run;
pub mod set;
pub mod strike;
pub mod stuck;
pub mod study;
pub mod summary;
