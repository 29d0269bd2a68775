//! Double-exponential strike current

/// Collection time constant (s).
pub const TAU_A: f64 = 164e-12;
/// Track-establishment time constant (s).
pub const TAU_B: f64 = 50e-12;
/// Strike start in every testbench (s).
pub const STRIKE_START: f64 = 100e-12;
/// Charge per LET and collection depth (fC per MeV·cm²/mg per µm).
pub const FC_PER_LET_UM: f64 = 10.8;
/// Default collection depth (µm).
pub const DEFAULT_COLLECTION_UM: f64 = 2.0;

/// Collected charge of a pulse of peak factor `i0` (A), in fC.
pub fn qcoll_fc(i0: f64) -> f64 {
    i0 * (TAU_A - TAU_B) * 1e15
}

/// Peak factor (A) that collects `charge_fc`.
pub fn i0_for_charge(charge_fc: f64) -> f64 {
    charge_fc * 1e-15 / (TAU_A - TAU_B)
}

/// Charge deposited at `let_value` (MeV·cm²/mg) over `collection_um`, in fC.
pub fn charge_from_let(let_value: f64, collection_um: f64) -> f64 {
    FC_PER_LET_UM * collection_um * let_value
}

/// LET that deposits `charge_fc` over `collection_um`.
pub fn let_from_charge(charge_fc: f64, collection_um: f64) -> f64 {
    charge_fc / charge_from_let(1.0, collection_um)
}

/// Current at time `t` (s) after the pulse starts.
pub fn current(i0: f64, t: f64) -> f64 {
    if t <= 0.0 {
        return 0.0;
    }
    i0 * ((-t / TAU_A).exp() - (-t / TAU_B).exp())
}

/// ngspice EXP source arguments equal to the pulse.
pub fn exp_source(i0_param: &str, start: f64) -> String {
    format!("EXP(0 {{{i0_param}}} {start:e} {TAU_B:e} {start:e} {TAU_A:e})")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_milliamp_collects_114_fc() {
        assert!((qcoll_fc(1e-3) - 114.0).abs() < 1e-9, "{}", qcoll_fc(1e-3));
    }

    #[test]
    fn let_one_over_two_um_deposits_21_6_fc() {
        assert!((charge_from_let(1.0, DEFAULT_COLLECTION_UM) - 21.6).abs() < 1e-9);
        assert!((let_from_charge(21.6, DEFAULT_COLLECTION_UM) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn charge_and_current_round_trip() {
        let i0 = i0_for_charge(57.0);
        assert!((i0 - 0.5e-3).abs() < 1e-15);
        assert!((qcoll_fc(i0) - 57.0).abs() < 1e-9);
    }

    #[test]
    fn pulse_integrates_to_its_charge() {
        let i0 = 1e-3;
        let step = 0.01e-12;
        let charge: f64 = (1..400_000).map(|k| current(i0, k as f64 * step) * step).sum();
        assert!((charge * 1e15 - 114.0).abs() < 0.05, "{}", charge * 1e15);
        assert!(current(i0, 50e-12) > 0.0);
    }
}
