//! Starting state of the arc decks

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Result, bail};

use sharq::kit::{self, Kit};
use sharq::run::{Job, Outcome, run_job};

const QUANTITIES: [&str; 2] = ["delay", "transition"];

struct Point {
    name: String,
    title: String,
    outcome: Outcome,
}

fn decks() -> Vec<PathBuf> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/starting_state");
    let mut paths: Vec<PathBuf> = fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("cannot list {}: {error}", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "sp"))
        .collect();
    paths.sort();
    assert!(!paths.is_empty(), "no deck in {}", folder.display());
    paths
}

fn workspace(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("starting_state").join(name)
}

fn supply(kit: &Kit) -> f64 {
    kit::read_liberty_header(&kit.liberty_typ()).expect("kit header").nom_voltage
}

/// Runs one deck and checks that the output had settled before the measured edge.
fn measure(kit: &Kit, name: &str, deck: &str, supply: f64) -> Result<Point> {
    let title = deck.lines().next().unwrap_or_default();
    if !title.starts_with("* Starting state of ") {
        bail!("deck {name} lacks its title line");
    }
    let job = Job { folder: workspace(name), deck: deck.to_string() };
    let outcome = run_job(&job, &kit.pdk_root, &[])?;
    for quantity in QUANTITIES {
        for start in ["op", "after"] {
            let value = outcome.get(&format!("{quantity}_{start}"))?;
            if value <= 0.0 {
                bail!("{quantity}_{start} of {name} is {value}");
            }
        }
    }

    // Compare output levels where the two edges start
    let from_op = outcome.get("start_op")?;
    let after = outcome.get("start_after")?;
    if (after - from_op).abs() > 0.01 * supply {
        bail!("output of {name} starts at {after} V after the opposite edge and at {from_op} V from the operating point, more than 1% of the supply apart");
    }
    Ok(Point { name: name.to_string(), title: title.trim_start_matches("* ").to_string(), outcome })
}

fn percent(after: f64, from_op: f64) -> f64 {
    (after - from_op) / from_op * 100.0
}

#[test]
fn each_point_from_the_operating_point_and_after_the_opposite_edge() {
    let kit = Kit::from_env().expect("kit");
    let supply = supply(&kit);
    let mut points = Vec::new();
    for path in decks() {
        let name = path.file_stem().unwrap().to_string_lossy().into_owned();
        println!("running {name}");
        let deck = fs::read_to_string(&path).unwrap();
        let point = measure(&kit, &name, &deck, supply).unwrap_or_else(|error| panic!("{name}: {error:#}"));
        println!("  {}", point.title);
        points.push(point);
    }

    // Print the spread
    println!("| Point | Quantity | From the operating point (ps) | After the opposite edge (ps) | Difference |");
    println!("|---|---|---|---|---|");
    let mut largest: Option<(f64, String)> = None;
    for point in &points {
        for quantity in QUANTITIES {
            let from_op = point.outcome.get(&format!("{quantity}_op")).unwrap();
            let after = point.outcome.get(&format!("{quantity}_after")).unwrap();
            let difference = percent(after, from_op);
            println!("| {} | {quantity} | {:.2} | {:.2} | {:+.2}% |", point.name, from_op * 1e12, after * 1e12, difference);
            if largest.as_ref().is_none_or(|(worst, _)| difference.abs() > worst.abs()) {
                largest = Some((difference, format!("{} {quantity}", point.name)));
            }
        }
    }
    let (difference, place) = largest.unwrap();
    println!("largest difference {difference:+.2}% ({place})");

    // Print the internal nets where the edges start
    for point in &points {
        let levels: Vec<String> = point
            .outcome
            .measures
            .keys()
            .filter_map(|key| key.strip_suffix("_op").filter(|net| net.starts_with("net")))
            .map(|net| {
                let from_op = point.outcome.get(&format!("{net}_op")).unwrap();
                let after = point.outcome.get(&format!("{net}_after")).unwrap();
                format!("{net} {from_op:.3} V / {after:.3} V")
            })
            .collect();
        println!("{}: {}", point.name, levels.join(", "));
    }
}

#[test]
fn a_measure_that_misses_and_an_output_that_has_not_settled_fail_their_deck() {
    let kit = Kit::from_env().expect("kit");
    let supply = supply(&kit);
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/starting_state");
    let small = fs::read_to_string(folder.join("a221oi_1_A1_fall_small.sp")).unwrap();
    let large = fs::read_to_string(folder.join("a221oi_1_A1_fall_large.sp")).unwrap();

    // Ask for a second rise of the output, which never comes
    println!("running a deck whose delay measure misses");
    let marker = "targ v(y_after) val={0.5*supply} td={edge} rise=1";
    assert!(small.contains(marker));
    let missing = small.replace(marker, "targ v(y_after) val={0.5*supply} td={edge} rise=2");
    let error = measure(&kit, "missing_measure", &missing, supply).err().expect("a missed measure fails");
    println!("  {error:#}");

    // Start the measured edge 1 ns after a slow opposite edge
    println!("running a deck whose output has not settled");
    assert!(large.contains("gap=4n"));
    let early = large.replace("gap=4n", "gap=1n");
    let error = measure(&kit, "unsettled", &early, supply).err().expect("an unsettled output fails");
    let message = format!("{error:#}");
    println!("  {message}");
    assert!(message.contains("1% of the supply"), "{message}");

    // Drop the title line
    let untitled = small.lines().skip(1).collect::<Vec<_>>().join("\n");
    let error = measure(&kit, "untitled", &untitled, supply).err().expect("a deck without its title fails");
    println!("  {error:#}");
}
