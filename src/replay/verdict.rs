//! Pass or fail of a replay bench

use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

/// What a bench found at one cell and corner, as far as its exit status goes.
#[derive(Debug, Clone, Default)]
pub struct Figures {
    /// Name of the check in messages, e.g. "replay"
    pub check: &'static str,
    pub cell: String,
    pub corner: String,
    /// Rows replayed, or stuck-on faults rerun
    pub replayed: usize,
    /// Published rows of the cell that the bench did not rerun, one text each
    pub unreplayed: Vec<String>,
    pub misses: Vec<String>,
    /// Kinds of row that the whole hold sample lacks
    pub sample_gaps: Vec<&'static str>,
    /// Compared figures that lie past their bounds
    pub past_bounds: Vec<String>,
}

/// Reasons for a failed check, the first miss first; none when it passes.
pub fn reasons(figures: &Figures) -> Vec<String> {
    let mut reasons = Vec::new();
    if let Some(first) = figures.misses.first() {
        reasons.push(format!("{} (the first of {})", first, count(figures.misses.len(), "miss", "misses")));
    }
    reasons.extend(figures.past_bounds.iter().cloned());
    if let Some(first) = figures.unreplayed.first() {
        let rows = count(figures.unreplayed.len(), "published row was", "published rows were");
        reasons.push(format!("{rows} not rerun, the first being {first}"));
    }
    if figures.replayed == 0 {
        reasons.push("nothing was replayed (replayed = 0)".to_string());
    }
    for gap in &figures.sample_gaps {
        reasons.push(format!("the sample holds no row with {gap} (sample_complete = 0)"));
    }
    reasons
}

/// Exit status of the command. Inside signoff it passes whatever the figures, because signoff
/// counts a failed command as a crash and its spec rows judge the printed figures.
pub fn decide(figures: &Figures, inside_signoff: bool) -> Result<()> {
    let reasons = reasons(figures);
    if inside_signoff || reasons.is_empty() {
        return Ok(());
    }
    for reason in &reasons[1..] {
        eprintln!("{}: also, {reason}", figures.check);
    }
    bail!("{} of {} at {} fails: {}", figures.check, figures.cell, figures.corner, reasons[0])
}

fn count(number: usize, one: &str, many: &str) -> String {
    format!("{number} {}", if number == 1 { one } else { many })
}

/// Every line whose first field names the cell, as "FILE line N: TEXT". The file is read as plain
/// lines apart from the bench's own reader, so that a row which that reader drops still counts.
pub fn published_lines(path: &Path, cell: &str) -> Result<Vec<(u64, String)>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut header_seen = false;
    let mut lines = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        if !header_seen {
            header_seen = true;
            continue;
        }
        if line.split(',').next().map(str::trim) == Some(cell) {
            let number = index as u64 + 1;
            lines.push((number, format!("{} line {number}: {line}", path.display())));
        }
    }
    Ok(lines)
}

/// Published lines of the cell whose line number is not among those rerun.
pub fn unreplayed(path: &Path, cell: &str, rerun: &BTreeSet<u64>) -> Result<Vec<String>> {
    Ok(published_lines(path, cell)?
        .into_iter()
        .filter(|(line, _)| !rerun.contains(line))
        .map(|(_, text)| text)
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn passing() -> Figures {
        Figures { check: "replay", cell: "sg13g2_nand2b_1".into(), corner: "typ_0p60V_25C".into(), replayed: 9, ..Figures::default() }
    }

    fn failure(figures: &Figures) -> String {
        let message = format!("{:#}", decide(figures, false).unwrap_err());
        println!("{message}");
        message
    }

    #[test]
    fn no_miss_passes() {
        assert!(reasons(&passing()).is_empty());
        decide(&passing(), false).unwrap();
    }

    #[test]
    fn one_miss_fails_and_is_named() {
        let miss = "line 84: A_N=0 B=1 Y p, published 8.1685 fC: at 7.9235 fC it must not propagate, but the chain output reached 0.5990 V";
        let figures = Figures { misses: vec![miss.into()], ..passing() };
        let message = failure(&figures);
        assert!(message.starts_with("replay of sg13g2_nand2b_1 at typ_0p60V_25C fails: line 84: A_N=0 B=1 Y p, published 8.1685 fC"));
        assert!(message.ends_with("(the first of 1 miss)"));
    }

    #[test]
    fn the_first_of_two_misses_is_named() {
        let figures = Figures { misses: vec!["first".into(), "second".into()], ..passing() };
        let message = failure(&figures);
        assert!(message.ends_with("fails: first (the first of 2 misses)"));
    }

    #[test]
    fn nothing_replayed_fails() {
        let figures = Figures { replayed: 0, ..passing() };
        assert!(failure(&figures).ends_with("fails: nothing was replayed (replayed = 0)"));

        // One row is enough
        decide(&Figures { replayed: 1, ..passing() }, false).unwrap();
    }

    #[test]
    fn an_incomplete_sample_fails() {
        let figures = Figures { sample_gaps: vec!["a finite discharge time"], ..passing() };
        assert!(failure(&figures).ends_with("fails: the sample holds no row with a finite discharge time (sample_complete = 0)"));
    }

    #[test]
    fn a_row_not_rerun_fails() {
        let figures = Figures { unreplayed: vec!["sample.csv line 7: sg13g2_xor2_1,MP4".into()], ..passing() };
        assert!(failure(&figures).ends_with("fails: 1 published row was not rerun, the first being sample.csv line 7: sg13g2_xor2_1,MP4"));
    }

    #[test]
    fn a_figure_past_its_bound_fails() {
        let figures = Figures { past_bounds: vec!["the level lies 5.0100% of the supply apart".into()], ..passing() };
        assert!(failure(&figures).ends_with("fails: the level lies 5.0100% of the supply apart"));
    }

    #[test]
    fn every_reason_is_given_with_the_miss_first() {
        let figures = Figures {
            replayed: 0,
            misses: vec!["a miss".into()],
            unreplayed: vec!["a row".into()],
            sample_gaps: vec!["an internal net"],
            ..passing()
        };
        let all = reasons(&figures);
        assert_eq!(all.len(), 4);
        assert!(all[0].starts_with("a miss"));
        assert!(failure(&figures).contains("fails: a miss"));
    }

    #[test]
    fn inside_signoff_the_same_figures_pass() {
        let failing = [
            Figures { misses: vec!["a miss".into()], ..passing() },
            Figures { replayed: 0, ..passing() },
            Figures { sample_gaps: vec!["a finite charge time"], ..passing() },
            Figures { unreplayed: vec!["a row".into()], ..passing() },
            Figures { past_bounds: vec!["a bound".into()], ..passing() },
        ];
        for figures in &failing {
            assert!(decide(figures, false).is_err());
            decide(figures, true).unwrap();
        }
    }

    #[test]
    fn published_lines_are_counted_apart_from_the_reader() {
        let path = std::env::temp_dir().join(format!("sharq_published_lines_{}.csv", std::process::id()));
        let text = "# Test input: two rows of a cell\ncell,device\nsg13g2_xor2_1,MP4\n# a comment\nsg13g2_inv_8,MN0\n sg13g2_xor2_1 ,MN0\n";
        fs::write(&path, text).unwrap();
        let lines = published_lines(&path, "sg13g2_xor2_1").unwrap();
        assert_eq!(lines.iter().map(|(line, _)| *line).collect::<Vec<_>>(), [3, 6]);
        assert!(lines[0].1.ends_with("line 3: sg13g2_xor2_1,MP4"));

        // Rows rerun in either order leave the same row out
        for rerun in [[3u64].into(), [6u64].into()] {
            let left: BTreeSet<u64> = rerun;
            assert_eq!(unreplayed(&path, "sg13g2_xor2_1", &left).unwrap().len(), 1);
        }
        assert!(unreplayed(&path, "sg13g2_xor2_1", &[3, 6].into()).unwrap().is_empty());
        fs::remove_file(&path).unwrap();

        // A missing file fails
        let message = format!("{:#}", published_lines(&path, "sg13g2_xor2_1").unwrap_err());
        assert!(message.starts_with("cannot read "), "{message}");
    }
}
