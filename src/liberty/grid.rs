//! Table grids and their refinement

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Result, bail};

/// Significant digits of every index value; the runs use the rounded values, so a written
/// index is exactly the point that was simulated.
pub const INDEX_DIGITS: i32 = 6;

/// Round to `digits` significant digits.
pub fn significant(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

/// `points` values from `low` to `high` in equal ratios, rounded.
pub fn geometric(low: f64, high: f64, points: usize) -> Vec<f64> {
    let ratio = (high / low).powf(1.0 / (points - 1) as f64);
    (0..points)
        .map(|index| match index {
            0 => low,
            _ if index == points - 1 => high,
            _ => significant(low * ratio.powi(index as i32), INDEX_DIGITS),
        })
        .collect()
}

/// The rounded midpoint of an interval.
pub fn midpoint(low: f64, high: f64) -> f64 {
    significant((low + high) / 2.0, INDEX_DIGITS)
}

/// A table over input slew (rows) and output load (columns).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
}

/// The interval of `axis` that holds `value`: the last one holds its upper end.
fn interval(axis: &[f64], value: f64) -> Option<usize> {
    if axis.len() < 2 || value < axis[0] || value > axis[axis.len() - 1] || !value.is_finite() {
        return None;
    }
    Some(axis.windows(2).position(|pair| value <= pair[1]).expect("value inside the axis"))
}

impl Table {
    /// Bilinear interpolation inside the grid, as OpenSTA does it; a point outside is refused.
    pub fn interpolate(&self, slew: f64, load: f64) -> Result<f64> {
        let (Some(i), Some(j)) = (interval(&self.slews, slew), interval(&self.loads, load)) else {
            bail!("({slew:e} s, {load:e} F) lies outside the table");
        };
        let x = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i]);
        let y = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j]);
        let v = &self.values;
        Ok(v[i][j] * (1.0 - x) * (1.0 - y) + v[i + 1][j] * x * (1.0 - y) + v[i][j + 1] * (1.0 - x) * y + v[i + 1][j + 1] * x * y)
    }
}

/// A bound met when within `pct` percent of the reference or within `abs`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerance {
    pub pct: f64,
    pub abs: f64,
}

impl Tolerance {
    pub fn misses(&self, value: f64, reference: f64) -> bool {
        (value - reference).abs() > (self.pct / 100.0 * reference.abs()).max(self.abs)
    }
}

/// Delay and output transition of one run (s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub transition: f64,
}

/// One (input slew, output load) point, in s and F.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
}

impl Point {
    fn key(&self) -> (u64, u64) {
        (self.slew.to_bits(), self.load.to_bits())
    }
}

/// Counts that bound a refinement.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub rounds: usize,
    pub axis_points: usize,
}

/// What a refinement ended with.
#[derive(Debug, Clone)]
pub struct Refined {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Figures of each edge at every grid point, [edge][slew][load]
    pub figures: Vec<Vec<Vec<Figures>>>,
    pub added_slews: Vec<f64>,
    pub added_loads: Vec<f64>,
    pub rounds: usize,
    pub runs: usize,
    /// Midpoints compared in the last round, and the largest miss among them as a share of its bound
    pub midpoints: usize,
    pub worst: Option<Miss>,
}

/// A midpoint where interpolation and the direct run differ.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    /// Index of the edge, or None for the default (slowest) entries
    pub edge: Option<usize>,
    pub what: &'static str,
    pub point: Point,
    pub interpolated: f64,
    pub direct: f64,
    /// |error| over the allowed error
    pub share: f64,
}

impl Miss {
    pub fn error_pct(&self) -> f64 {
        (self.interpolated - self.direct) / self.direct.abs() * 100.0
    }
}

/// The slowest delay and the slowest transition of the edges at one point, each taken apart.
///
/// Taking the transition of the edge with the largest delay instead would make a table jump
/// where two edges' delays cross, which no grid can interpolate.
pub fn slowest(figures: &[Figures]) -> Figures {
    assert!(!figures.is_empty(), "one edge at least");
    Figures {
        delay: figures.iter().map(|f| f.delay).fold(f64::NEG_INFINITY, f64::max),
        transition: figures.iter().map(|f| f.transition).fold(f64::NEG_INFINITY, f64::max),
    }
}

fn table_of(slews: &[f64], loads: &[f64], value: &dyn Fn(usize, usize) -> f64) -> Table {
    Table {
        slews: slews.to_vec(),
        loads: loads.to_vec(),
        values: (0..slews.len()).map(|i| (0..loads.len()).map(|j| value(i, j)).collect()).collect(),
    }
}

/// Every midpoint of a grid: of each slew interval at each load, of each load interval at each
/// slew, and the centre of each cell.
pub fn midpoints(slews: &[f64], loads: &[f64]) -> Vec<Point> {
    let mut points = Vec::new();
    for i in 0..slews.len() - 1 {
        for load in loads {
            points.push(Point { slew: midpoint(slews[i], slews[i + 1]), load: *load });
        }
    }
    for slew in slews {
        for j in 0..loads.len() - 1 {
            points.push(Point { slew: *slew, load: midpoint(loads[j], loads[j + 1]) });
        }
    }
    for i in 0..slews.len() - 1 {
        for j in 0..loads.len() - 1 {
            points.push(Point { slew: midpoint(slews[i], slews[i + 1]), load: midpoint(loads[j], loads[j + 1]) });
        }
    }
    points
}

/// Coordinates that missed midpoints call for: a slew interval's midpoint that misses adds its
/// slew, a load interval's its load, and a centre that misses alone adds both.
#[derive(Debug, Default)]
struct Wanted {
    slews: Vec<f64>,
    loads: Vec<f64>,
}

/// Midpoint misses of every edge and of the slowest entries, with the count compared and the largest share seen.
fn midpoint_misses(
    slews: &[f64],
    loads: &[f64],
    edges: usize,
    known: &[BTreeMap<(u64, u64), Figures>],
    tolerance: Tolerance,
) -> Result<(Wanted, usize, Option<Miss>)> {
    let at = |subject: Option<usize>, point: Point| -> Result<Figures> {
        let one = |edge: usize| known[edge].get(&point.key()).copied().ok_or_else(|| anyhow::anyhow!("no run at ({:e} s, {:e} F)", point.slew, point.load));
        match subject {
            Some(edge) => one(edge),
            None => Ok(slowest(&(0..edges).map(one).collect::<Result<Vec<_>>>()?)),
        }
    };

    let mut wanted = Wanted::default();
    let mut centres = Vec::new();
    let mut compared = 0;
    let mut worst: Option<Miss> = None;
    let subjects: Vec<Option<usize>> = if edges > 1 { (0..edges).map(Some).chain([None]).collect() } else { vec![Some(0)] };
    for subject in subjects {
        let mut figures = Vec::new();
        for slew in slews {
            let mut row = Vec::new();
            for load in loads {
                row.push(at(subject, Point { slew: *slew, load: *load })?);
            }
            figures.push(row);
        }
        let delays = table_of(slews, loads, &|i, j| figures[i][j].delay);
        let transitions = table_of(slews, loads, &|i, j| figures[i][j].transition);
        for point in midpoints(slews, loads) {
            let direct = at(subject, point)?;
            let on_slew = slews.iter().any(|s| s.to_bits() == point.slew.to_bits());
            let on_load = loads.iter().any(|l| l.to_bits() == point.load.to_bits());
            for (what, table, reference) in [("delay", &delays, direct.delay), ("transition", &transitions, direct.transition)] {
                compared += 1;
                let interpolated = table.interpolate(point.slew, point.load)?;
                let allowed = (tolerance.pct / 100.0 * reference.abs()).max(tolerance.abs);
                let share = (interpolated - reference).abs() / allowed;
                if worst.as_ref().is_none_or(|w| share > w.share) {
                    worst = Some(Miss { edge: subject, what, point, interpolated, direct: reference, share });
                }
                if !tolerance.misses(interpolated, reference) {
                    continue;
                }
                match (on_slew, on_load) {
                    (false, true) => wanted.slews.push(point.slew),
                    (true, false) => wanted.loads.push(point.load),
                    _ => centres.push(point),
                }
            }
        }
    }
    for centre in centres {
        let slew_added = wanted.slews.iter().any(|s| s.to_bits() == centre.slew.to_bits());
        let load_added = wanted.loads.iter().any(|l| l.to_bits() == centre.load.to_bits());
        if !slew_added && !load_added {
            wanted.slews.push(centre.slew);
            wanted.loads.push(centre.load);
        }
    }
    Ok((wanted, compared, worst))
}

/// Refine the grid of `edges` edges that share one table index until bilinear interpolation meets
/// `tolerance` at the midpoint of every interval, for every edge and for the slowest entries.
///
/// `simulate` gets the points that each edge still lacks and gives their figures in the same order.
/// Where a midpoint misses, the coordinate it lies between grid points on joins its axis (both, for
/// a centre), and the new grid points and midpoints are run in the next round.
pub fn refine(
    edges: usize,
    start_slews: &[f64],
    start_loads: &[f64],
    tolerance: Tolerance,
    limits: Limits,
    simulate: &mut dyn FnMut(&[Vec<Point>]) -> Result<Vec<Vec<Figures>>>,
) -> Result<Refined> {
    if edges == 0 || start_slews.len() < 2 || start_loads.len() < 2 {
        bail!("a table needs one edge and two points on each axis");
    }
    let mut slews = start_slews.to_vec();
    let mut loads = start_loads.to_vec();
    let mut known: Vec<BTreeMap<(u64, u64), Figures>> = vec![BTreeMap::new(); edges];
    let mut runs = 0;
    for round in 1..=limits.rounds {
        // Points of the grid and midpoints not run yet
        let mut wanted: Vec<Point> = Vec::new();
        for slew in &slews {
            for load in &loads {
                wanted.push(Point { slew: *slew, load: *load });
            }
        }
        wanted.extend(midpoints(&slews, &loads));
        let needed: Vec<Vec<Point>> = known.iter().map(|done| wanted.iter().filter(|p| !done.contains_key(&p.key())).copied().collect()).collect();
        let found = simulate(&needed)?;
        if found.len() != edges {
            bail!("{} edges simulated, {edges} asked", found.len());
        }
        for (edge, (points, figures)) in needed.iter().zip(&found).enumerate() {
            if points.len() != figures.len() {
                bail!("edge {edge}: {} figures for {} points", figures.len(), points.len());
            }
            runs += points.len();
            for (point, figures) in points.iter().zip(figures) {
                known[edge].insert(point.key(), *figures);
            }
        }

        // Compare every midpoint with the interpolation of its four corners
        let (missed, compared, worst) = midpoint_misses(&slews, &loads, edges, &known, tolerance)?;
        if missed.slews.is_empty() && missed.loads.is_empty() {
            let figures = (0..edges)
                .map(|edge| slews.iter().map(|slew| loads.iter().map(|load| known[edge][&Point { slew: *slew, load: *load }.key()]).collect()).collect())
                .collect();
            let start_slew_bits: BTreeSet<u64> = start_slews.iter().map(|v| v.to_bits()).collect();
            let start_load_bits: BTreeSet<u64> = start_loads.iter().map(|v| v.to_bits()).collect();
            return Ok(Refined {
                added_slews: slews.iter().filter(|v| !start_slew_bits.contains(&v.to_bits())).copied().collect(),
                added_loads: loads.iter().filter(|v| !start_load_bits.contains(&v.to_bits())).copied().collect(),
                slews,
                loads,
                figures,
                rounds: round,
                runs,
                midpoints: compared,
                worst,
            });
        }

        // Add the coordinates that the misses call for
        slews.extend(missed.slews);
        loads.extend(missed.loads);
        for axis in [&mut slews, &mut loads] {
            axis.sort_by(f64::total_cmp);
            axis.dedup();
        }
        if slews.len() > limits.axis_points || loads.len() > limits.axis_points {
            let worst = worst.expect("a miss was found");
            bail!(
                "refinement needs more than {} points on an axis; worst midpoint {} at ({:e} s, {:e} F): {:e} s interpolated, {:e} s run ({:+.2}%)",
                limits.axis_points,
                worst.what,
                worst.point.slew,
                worst.point.load,
                worst.interpolated,
                worst.direct,
                worst.error_pct()
            );
        }
    }
    bail!("midpoints still miss after {} rounds of refinement", limits.rounds)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners_differ() -> Table {
        Table { slews: vec![1.0, 2.0, 4.0], loads: vec![10.0, 20.0, 40.0], values: vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![13.0, 17.0, 23.0]] }
    }

    #[test]
    fn interpolates_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let table = corners_differ();

        // On grid points the entries come back
        assert_eq!(table.interpolate(2.0, 20.0).unwrap(), 7.0);
        assert_eq!(table.interpolate(4.0, 40.0).unwrap(), 23.0);

        // Off the grid in the slew axis only, the load axis only, and both
        assert!((table.interpolate(1.5, 10.0).unwrap() - 2.0).abs() < 1e-12);
        assert!((table.interpolate(1.0, 15.0).unwrap() - 1.5).abs() < 1e-12);
        // (1.25, 12.5): 1*0.5625 + 3*0.1875 + 2*0.1875 + 7*0.0625
        assert!((table.interpolate(1.25, 12.5).unwrap() - 1.9375).abs() < 1e-12);

        // Last interval in both axes: (3, 30) lies halfway between 7, 11, 17 and 23
        assert!((table.interpolate(3.0, 30.0).unwrap() - 14.5).abs() < 1e-12);
        // (3.5, 35): 7*0.0625 + 17*0.1875 + 11*0.1875 + 23*0.5625
        assert!((table.interpolate(3.5, 35.0).unwrap() - 18.625).abs() < 1e-12);
    }

    #[test]
    fn refuses_a_point_outside_the_table() {
        let table = corners_differ();
        for (slew, load) in [(0.9, 20.0), (4.1, 20.0), (2.0, 9.0), (2.0, 41.0), (f64::NAN, 20.0)] {
            assert!(table.interpolate(slew, load).is_err(), "({slew}, {load})");
        }
    }

    #[test]
    fn the_start_grid_spans_the_kit_index_in_equal_ratios() {
        let slews = geometric(18.6e-12, 2.5074e-9, 7);
        println!("{slews:?}");
        assert_eq!(slews.len(), 7);
        assert_eq!((slews[0], slews[6]), (18.6e-12, 2.5074e-9));
        for pair in slews.windows(2) {
            assert!((pair[1] / pair[0] / 2.2637 - 1.0).abs() < 1e-3, "{pair:?}");
        }
        assert_eq!(significant(4.2114321e-11, 6), 4.21143e-11);
        assert_eq!(midpoint(1e-15, 2.5878e-15), 1.7939e-15);
    }

    #[test]
    fn tolerance_is_the_larger_of_share_and_floor() {
        let bound = Tolerance { pct: 2.0, abs: 1e-12 };
        // 100 ps: 2 ps allowed
        assert!(!bound.misses(101.99e-12, 100e-12));
        assert!(bound.misses(102.01e-12, 100e-12));
        assert!(bound.misses(97.99e-12, 100e-12));
        // 20 ps: 1 ps allowed
        assert!(!bound.misses(20.99e-12, 20e-12));
        assert!(bound.misses(21.01e-12, 20e-12));
        assert!(bound.misses(18.99e-12, 20e-12));
    }

    #[test]
    fn slowest_takes_the_largest_delay_and_transition_in_either_order() {
        let early = Figures { delay: 1e-10, transition: 3e-10 };
        let late = Figures { delay: 2e-10, transition: 1e-10 };
        let both = Figures { delay: 2e-10, transition: 3e-10 };
        assert_eq!(slowest(&[early, late]), both);
        assert_eq!(slowest(&[late, early]), both);
        assert_eq!(slowest(&[late]), late);
    }

    /// A delay with a sharp bend at one load, like the first load interval of a weak cell.
    fn bent(point: Point) -> Figures {
        let knee = 3e-15;
        let load = point.load;
        let delay = 20e-12 + 0.2 * point.slew + if load < knee { load * 2e4 } else { knee * 2e4 + (load - knee) * 3e3 };
        Figures { delay, transition: 10e-12 + 0.1 * point.slew + load * 5e3 }
    }

    #[test]
    fn refinement_adds_points_around_a_known_bend_until_every_midpoint_meets_the_bound() {
        let tolerance = Tolerance { pct: 2.0, abs: 1e-12 };
        let limits = Limits { rounds: 8, axis_points: 24 };
        let slews = geometric(18.6e-12, 2.5074e-9, 7);
        let loads = geometric(1e-15, 300e-15, 7);
        let mut calls = 0;
        let refined = refine(2, &slews, &loads, tolerance, limits, &mut |needed| {
            calls += 1;
            Ok(needed.iter().enumerate().map(|(edge, points)| points.iter().map(|p| {
                let f = bent(*p);
                Figures { delay: f.delay * (1.0 + edge as f64 * 0.1), ..f }
            }).collect()).collect())
        })
        .unwrap();
        println!("loads added {:?}, slews added {:?}, {} rounds, {} runs, worst {:?}", refined.added_loads, refined.added_slews, refined.rounds, refined.runs, refined.worst);
        assert!(!refined.added_loads.is_empty());
        assert!(refined.added_loads.iter().all(|load| *load < 6.7e-15), "{:?}", refined.added_loads);
        assert!(refined.added_slews.is_empty(), "{:?}", refined.added_slews);
        assert!(refined.rounds > 1 && calls == refined.rounds);
        assert!(refined.worst.as_ref().unwrap().share <= 1.0);

        // Every midpoint of the final grid meets the bound, checked directly
        for edge in 0..2 {
            let table = table_of(&refined.slews, &refined.loads, &|i, j| refined.figures[edge][i][j].delay);
            for point in midpoints(&refined.slews, &refined.loads) {
                let direct = bent(point).delay * (1.0 + edge as f64 * 0.1);
                assert!(!tolerance.misses(table.interpolate(point.slew, point.load).unwrap(), direct), "{point:?}");
            }
        }

        // A plane needs no point at all
        let flat = refine(1, &slews, &loads, tolerance, limits, &mut |needed| {
            Ok(needed.iter().map(|points| points.iter().map(|p| Figures { delay: 1e-11 + p.slew + p.load * 1e3, transition: 2e-11 }).collect()).collect())
        })
        .unwrap();
        assert!(flat.added_loads.is_empty() && flat.added_slews.is_empty() && flat.rounds == 1);
        assert_eq!(flat.runs, 49 + 42 + 42 + 36);
    }

    #[test]
    fn refinement_that_cannot_meet_the_bound_fails_and_names_the_worst_midpoint() {
        let tolerance = Tolerance { pct: 2.0, abs: 1e-12 };
        let limits = Limits { rounds: 3, axis_points: 10 };
        let slews = geometric(18.6e-12, 2.5074e-9, 7);
        let loads = geometric(1e-15, 300e-15, 7);
        // A delay that jumps at every midpoint can never be interpolated
        let error = refine(1, &slews, &loads, tolerance, limits, &mut |needed| {
            Ok(needed.iter().map(|points| points.iter().map(|p| Figures { delay: if (p.slew.to_bits() ^ p.load.to_bits()).count_ones() % 2 == 1 { 1e-9 } else { 1e-10 }, transition: 1e-10 }).collect()).collect())
        })
        .unwrap_err()
        .to_string();
        println!("{error}");
        assert!(error.contains("worst midpoint") || error.contains("rounds"), "{error}");
    }

    #[test]
    fn a_simulator_that_returns_too_few_figures_fails() {
        let tolerance = Tolerance { pct: 2.0, abs: 1e-12 };
        let limits = Limits { rounds: 3, axis_points: 10 };
        let error = refine(1, &[1e-11, 1e-10], &[1e-15, 1e-14], tolerance, limits, &mut |_| Ok(vec![vec![]])).unwrap_err().to_string();
        assert!(error.contains("figures"), "{error}");
    }

    /// A delay that depends on one axis only: flat up to `bend` (fF, or ps on the slew axis) and a
    /// parabola of `curvature` (s per unit squared) past it, so that each interval past the bend
    /// misses its midpoint by curvature x width^2 / 4 wherever it lies.
    fn parabola(point: Point, on_loads: bool, bend: f64, curvature: f64) -> Figures {
        let x = if on_loads { point.load } else { point.slew * 1e-3 } / 1e-15;
        let past = (x - bend).max(0.0);
        Figures { delay: 100e-12 + curvature * past * past, transition: 50e-12 }
    }

    fn run_parabola(on_loads: bool, bend: f64, curvature: f64, axis: &[f64], limits: Limits, calls: &mut usize) -> Result<Refined> {
        // Two points on the other axis; slews are in ps where loads are in fF
        let fixed = [1e-15, 2e-15];
        let (slews, loads): (Vec<f64>, Vec<f64>) =
            if on_loads { (fixed.iter().map(|v| v * 1e3).collect(), axis.to_vec()) } else { (axis.iter().map(|v| v * 1e3).collect(), fixed.to_vec()) };
        let tolerance = Tolerance { pct: 0.0, abs: 1e-12 };
        refine(1, &slews, &loads, tolerance, limits, &mut |needed| {
            *calls += 1;
            Ok(needed.iter().map(|points| points.iter().map(|p| parabola(*p, on_loads, bend, curvature)).collect()).collect())
        })
    }

    #[test]
    fn a_refinement_that_needs_exactly_four_rounds_converges_in_four_and_fails_in_three() {
        // Widths 1, 1/2 and 1/4 miss by 32, 8 and 2 ps against 1 ps allowed, and 1/8 by 0.5 ps
        let curvature = 128e-12;
        for on_loads in [true, false] {
            let mut calls = 0;
            let limits = Limits { rounds: 4, axis_points: 20 };
            let refined = run_parabola(on_loads, 1.0, curvature, &[1e-15, 2e-15], limits, &mut calls).unwrap();
            let added = if on_loads { &refined.added_loads } else { &refined.added_slews };
            println!("on loads {on_loads}: {} rounds, {} calls, {} added, worst {:?}", refined.rounds, calls, added.len(), refined.worst);
            assert_eq!((refined.rounds, calls, added.len()), (4, 4, 7));
            assert!(refined.worst.as_ref().unwrap().share <= 0.5 + 1e-9);

            let mut calls = 0;
            let error = run_parabola(on_loads, 1.0, curvature, &[1e-15, 2e-15], Limits { rounds: 3, ..limits }, &mut calls).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains("midpoints still miss after 3 rounds"), "{error}");
            assert_eq!(calls, 3);
        }
    }

    #[test]
    fn a_refinement_that_needs_exactly_twenty_points_an_axis_passes_and_one_that_needs_twenty_one_fails() {
        // Eleven points 1 apart; each interval past the bend misses by 2 ps and its halves by 0.5 ps
        let curvature = 8e-12;
        let axis: Vec<f64> = (0..11).map(|k| (k + 1) as f64 * 1e-15).collect();
        let limits = Limits { rounds: 6, axis_points: 20 };
        for on_loads in [true, false] {
            // A bend on the second point leaves nine intervals to halve, 20 points in all
            let mut calls = 0;
            let refined = run_parabola(on_loads, 2.0, curvature, &axis, limits, &mut calls).unwrap();
            let (refined_axis, other) = if on_loads { (&refined.loads, &refined.slews) } else { (&refined.slews, &refined.loads) };
            println!("on loads {on_loads}: {} points after {} rounds", refined_axis.len(), refined.rounds);
            assert_eq!((refined_axis.len(), other.len(), refined.rounds), (20, 2, 2));

            // A bend on the first point leaves ten, 21 points
            let mut calls = 0;
            let error = run_parabola(on_loads, 1.0, curvature, &axis, limits, &mut calls).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains("refinement needs more than 20 points on an axis; worst midpoint delay"), "{error}");
            assert_eq!(calls, 1);
            let mut calls = 0;
            let refined = run_parabola(on_loads, 1.0, curvature, &axis, Limits { axis_points: 21, ..limits }, &mut calls).unwrap();
            assert_eq!(if on_loads { refined.loads.len() } else { refined.slews.len() }, 21);
        }
    }
}
