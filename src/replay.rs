//! replay
pub const PLACEHOLDER: () = ();
