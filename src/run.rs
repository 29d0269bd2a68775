//! Run folders and ngspice batch runs

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

/// Kit name that every child ngspice process must see in `PDK`.
pub const PDK_NAME: &str = "ihp-sg13g2";

/// Log phrases that void a whole job.
const FAILURE_PHRASES: [&str; 3] = ["Timestep too small", "aborted", "run simulation(s) aborted"];

/// One self-contained run folder: a deck, a copy of the kit's `.spiceinit` and the log.
#[derive(Debug, Clone)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
}

/// What an ngspice run printed, with its measures.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub folder: PathBuf,
    pub log: String,
    pub measures: BTreeMap<String, f64>,
}

impl Outcome {
    /// A measure that must exist.
    pub fn get(&self, name: &str) -> Result<f64> {
        self.measures.get(name).copied().with_context(|| {
            format!(
                "measure {name} is missing from {}",
                self.folder.join("run.log").display()
            )
        })
    }
}

/// Where the kit's `.spiceinit` lies under a PDK root.
pub fn spiceinit_path(pdk_root: &Path) -> PathBuf {
    pdk_root.join(PDK_NAME).join("libs.tech/ngspice/.spiceinit")
}

/// Write the folder, run `ngspice -b`, and check the log.
///
/// `expected_failures` lists log fragments that the deck expects (a WHEN measure that
/// finds no crossing); any other line that starts with "Error" fails the job.
pub fn run_job(job: &Job, pdk_root: &Path, expected_failures: &[&str]) -> Result<Outcome> {
    // Fresh folder with deck and spiceinit
    if job.folder.exists() {
        fs::remove_dir_all(&job.folder)
            .with_context(|| format!("cannot clear {}", job.folder.display()))?;
    }
    fs::create_dir_all(&job.folder)
        .with_context(|| format!("cannot create {}", job.folder.display()))?;
    let init = spiceinit_path(pdk_root);
    fs::copy(&init, job.folder.join(".spiceinit"))
        .with_context(|| format!("cannot copy {}", init.display()))?;
    fs::write(job.folder.join("deck.sp"), &job.deck)?;

    // Batch run, one thread
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", PDK_NAME)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice (is it on PATH?)")?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    fs::write(job.folder.join("run.log"), &log)?;

    let where_ = job.folder.join("run.log");
    if !output.status.success() {
        bail!("ngspice exited with {} in {}", output.status, where_.display());
    }
    check_log(&log, expected_failures).with_context(|| format!("in {}", where_.display()))?;
    let measures = read_measures(&log).with_context(|| format!("in {}", where_.display()))?;
    Ok(Outcome {
        folder: job.folder.clone(),
        log,
        measures,
    })
}

/// Fail on an aborted analysis or an error the deck did not expect.
///
/// The log holds ngspice's stdout before its stderr, so a measure that failed because the
/// analysis stopped comes before the reason. Search the whole log for the failure phrases,
/// in their order, before any error line, so that the error names the cause.
pub fn check_log(log: &str, expected_failures: &[&str]) -> Result<()> {
    for phrase in FAILURE_PHRASES {
        if let Some((number, line)) = log.lines().enumerate().find(|(_, line)| line.contains(phrase)) {
            bail!("line {}: \"{phrase}\": {}", number + 1, line.trim());
        }
    }
    for (number, line) in log.lines().enumerate() {
        let trimmed = line.trim_start();
        let is_error = trimmed.starts_with("Error") || trimmed.contains(" failed!");
        if is_error && !expected_failures.iter().any(|fragment| line.contains(fragment)) {
            bail!("line {}: {}", number + 1, line.trim());
        }
    }
    Ok(())
}

/// Read every `name = number` line, as `.measure` and the decks' echoes print them.
///
/// A name printed twice is refused, so a loop that repeats an index cannot hide a result.
pub fn read_measures(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut measures = BTreeMap::new();
    for (number, line) in log.lines().enumerate() {
        let Some((name, value)) = parse_measure_line(line) else {
            continue;
        };
        if measures.insert(name.to_string(), value).is_some() {
            bail!("line {}: measure {name} printed twice", number + 1);
        }
    }
    Ok(measures)
}

/// `vext_3 = -3.80e-06 at= 1.05e-10` gives ("vext_3", -3.80e-06).
fn parse_measure_line(line: &str) -> Option<(&str, f64)> {
    let (left, right) = line.split_once('=')?;
    let name = left.trim();
    if name.is_empty()
        || !name
            .chars()
            .all(|c| c.is_ascii_alphanumeric() || c == '_')
        || !name.starts_with(|c: char| c.is_ascii_alphabetic())
    {
        return None;
    }
    let token = right.split_whitespace().next()?;
    let value: f64 = token.parse().ok()?;
    value.is_finite().then_some((name, value))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_measure_and_echo_lines() {
        let log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\
                   vext_3              =  -3.803483e-06 at=  1.051200e-10\n\
                   sentinel_3          =  1.200000e+00\n\
                   No. of Data Rows : 230\n";
        let measures = read_measures(log).unwrap();
        assert_eq!(measures.len(), 2);
        assert_eq!(measures["vext_3"], -3.803483e-06);
        assert_eq!(measures["sentinel_3"], 1.2);
    }

    #[test]
    fn refuses_a_measure_printed_twice() {
        let log = "vext_0 = 1.0\nvext_0 = 0.2\n";
        assert!(read_measures(log).is_err());
    }

    #[test]
    fn skips_unparsed_values() {
        let log = "tflip = failed\nvext_0 = nan\n";
        assert!(read_measures(log).unwrap().is_empty());
    }

    #[test]
    fn an_aborted_analysis_fails() {
        let log = "doAnalyses: TRAN:  Timestep too small; time = 9.5e-11\ntran simulation(s) aborted\n";
        assert!(check_log(log, &[]).is_err());
    }

    #[test]
    fn a_short_timestep_is_named_before_the_measure_errors_it_caused() {
        let log = "No. of Data Rows : 10237\n meas tran out_0 find v(dut_y) at=1.115500e-09 failed!\n\
                   Error: measure  out_0  find(AT) : out of interval\n\
                   doAnalyses: TRAN:  Timestep too small; time = 2.81908e-10, timestep = 5.5775e-23: trouble with node \"vdd#branch\"\n\
                   tran simulation(s) aborted\n";
        for expected in [&[][..], &["out_"][..]] {
            let error = check_log(log, expected).unwrap_err().to_string();
            println!("{error}");
            assert!(error.starts_with("line 4: \"Timestep too small\""), "{error}");
        }
        let aborted = log.replace("Timestep too small", "Timestep trouble");
        let error = check_log(&aborted, &[]).unwrap_err().to_string();
        assert!(error.starts_with("line 5: \"aborted\""), "{error}");
    }

    #[test]
    fn an_expected_measure_error_passes() {
        let log = "Error: measure tflip_2 when(WHEN) : out of interval\n meas tran tflip_2 when v(c4)=0.6 cross=1 failed!\n";
        assert!(check_log(log, &["tflip_"]).is_ok());
        assert!(check_log(log, &[]).is_err());
    }
}
