//! The replay command: its inputs inside and outside signoff

use std::fs;
use std::path::PathBuf;

use anyhow::{Result, bail};

use crate::kit::{self, Kit};
use crate::replay::{Setup, hold, print_figures, replay, setup_from_signoff_env, stuck_on, verdict};
use crate::study::{self, Study, runs_folder};

/// Settings of `sharq replay`.
pub struct ReplayOptions {
    pub cell: String,
    pub corner: Option<String>,
    pub results: Option<PathBuf>,
    pub stuck_on: bool,
    pub hold: bool,
}

pub fn replay_command(args: ReplayOptions) -> Result<()> {
    study::study_cells(std::slice::from_ref(&args.cell))?;

    // Inside signoff every input is signoff's own copy
    let explicit_results = args.results.is_some();
    let inside_signoff = std::env::var_os("SIGNOFF_HEADER").is_some();
    let mut setup = if inside_signoff {
        if args.corner.is_some() {
            bail!("--corner is set by signoff through SIGNOFF_CORNER");
        }
        setup_from_signoff_env(&args.cell, args.results)?
    } else {
        // Read only the kit and its corners, because the replay parses the cell apart from the model it checks
        let kit = Kit::from_env()?;
        let Some(name) = args.corner else {
            bail!("outside signoff, --corner names the corner to replay");
        };
        let corner = kit::select_corners(&Study::corners_of(&kit)?, &[name])?.remove(0);
        let out_dir = runs_folder(&["replay", &corner.name, &args.cell])?;
        fs::create_dir_all(&out_dir)?;
        let header = out_dir.join("header.spice");
        fs::write(&header, format!("{}.param vdd={}\n", kit.model_lines(&corner), corner.vdd))?;
        Setup {
            cell: args.cell.clone(),
            corner: corner.name.clone(),
            vdd: corner.vdd,
            header,
            netlist: kit.spice(),
            chain_netlist: kit.spice(),
            results: args.results.unwrap_or_else(|| PathBuf::from(format!("reports/set_{}.csv", corner.name))),
            out_dir,
            pdk_root: kit.pdk_root.clone(),
        }
    };
    if args.stuck_on {
        if !explicit_results {
            setup.results = PathBuf::from(format!("reports/stuck_on_{}.csv", setup.corner));
        }
        let summary = stuck_on::check(&setup)?;
        stuck_on::print_figures(&summary);
        return verdict::decide(&summary.figures(&setup), inside_signoff);
    }
    if args.hold {
        if !explicit_results {
            setup.results = PathBuf::from(format!("reports/hold_sample_{}.csv", setup.corner));
        }
        let summary = hold::check(&setup)?;
        hold::print_figures(&summary);
        return verdict::decide(&summary.figures(&setup), inside_signoff);
    }
    let summary = replay(&setup)?;
    print_figures(&summary);
    verdict::decide(&summary.figures(&setup), inside_signoff)
}
