//! Rows of a complete study

use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cell::Cell;
use crate::kit::Corner;
use crate::logic;
use crate::rank::listed_entries;
use crate::results;
use crate::set::{self, SetRow};
use crate::stuck::on::{self, StuckOnRow};
use crate::stuck::open::{self, SummaryRow};
use crate::study::{Study, measure_all};

/// Name of the listing in a results folder.
pub const FILE: &str = "study_rows.csv";
pub const WHAT: &str = "the rows that complete results files hold at each corner";
pub const HEADER: [&str; 7] = ["corner", "supply_v", "cell", "kind", "name", "vector", "polarity"];

/// The results file that a listed row belongs to.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    /// A row of set_CORNER.csv: vector, node and polarity
    Strike,
    /// A row of stuck_on_CORNER.csv: device and vector
    StuckOn,
    /// A row of the summary stuck_open_CORNER.csv: device
    StuckOpen,
}

impl Kind {
    pub fn file_name(self, corner: &str) -> String {
        let prefix = match self {
            Kind::Strike => "set",
            Kind::StuckOn => "stuck_on",
            Kind::StuckOpen => "stuck_open",
        };
        format!("{prefix}_{corner}.csv")
    }
}

/// One row of the listing.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Listed {
    pub corner: String,
    pub supply_v: f64,
    pub cell: String,
    pub kind: Kind,
    /// Node of a strike, or device of a stuck fault
    pub name: String,
    pub vector: String,
    pub polarity: String,
}

/// The key of a results row, as the listing gives it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Key {
    pub kind: Kind,
    pub name: String,
    pub vector: String,
    pub polarity: String,
}

impl Key {
    fn of(listed: &Listed) -> Key {
        Key { kind: listed.kind, name: listed.name.clone(), vector: listed.vector.clone(), polarity: listed.polarity.clone() }
    }

    pub fn strike(row: &SetRow) -> Key {
        Key { kind: Kind::Strike, name: row.node.clone(), vector: row.vector.clone(), polarity: row.polarity.clone() }
    }

    pub fn stuck_on(row: &StuckOnRow) -> Key {
        Key { kind: Kind::StuckOn, name: row.device.clone(), vector: row.vector.clone(), polarity: String::new() }
    }

    pub fn stuck_open(row: &SummaryRow) -> Key {
        Key { kind: Kind::StuckOpen, name: row.device.clone(), vector: String::new(), polarity: String::new() }
    }
}

impl fmt::Display for Key {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.kind {
            Kind::Strike => write!(f, "(vector {}, node {}, polarity {})", self.vector, self.name, self.polarity),
            Kind::StuckOn => write!(f, "{} at {}", self.name, self.vector),
            Kind::StuckOpen => write!(f, "of {}", self.name),
        }
    }
}

/// A corner of the listing and its supply.
#[derive(Debug, Clone, PartialEq)]
pub struct ListedCorner {
    pub name: String,
    pub vdd: f64,
}

/// The rows that complete results files hold, read from `study_rows.csv`.
#[derive(Debug, Clone)]
pub struct Listing {
    pub path: PathBuf,
    pub rows: Vec<Listed>,
}

impl Listing {
    /// Read the listing of a results folder, refusing a garbled or contradictory one.
    pub fn read(results: &Path) -> Result<Listing> {
        let path = results.join(FILE);
        if !path.exists() {
            bail!("{} is missing, so no results file there can be checked for completeness; write it with sharq rows --out {}", path.display(), path.display());
        }
        let mut rows: Vec<Listed> = Vec::new();
        let mut corners: Vec<ListedCorner> = Vec::new();
        for (line, row) in results::read::<Listed>(&path, Some(&HEADER))? {
            let place = format!("{}:{line}", path.display());

            // Check the fields that the kind needs
            let fields_agree = match row.kind {
                Kind::Strike => !row.vector.is_empty() && (row.polarity == "n" || row.polarity == "p"),
                Kind::StuckOn => !row.vector.is_empty() && row.polarity.is_empty(),
                Kind::StuckOpen => row.vector.is_empty() && row.polarity.is_empty(),
            };
            if row.corner.is_empty() || row.cell.is_empty() || row.name.is_empty() || !fields_agree {
                bail!("{place}: the row is garbled");
            }
            if !(row.supply_v.is_finite() && row.supply_v > 0.0) {
                bail!("{place}: the supply {} V is not a positive finite number", row.supply_v);
            }

            // Give each corner one supply and list each row once
            match corners.iter().find(|corner| corner.name == row.corner) {
                Some(corner) if corner.vdd != row.supply_v => {
                    bail!("{place}: {} has the supply {} V here and {} V above", row.corner, row.supply_v, corner.vdd)
                }
                Some(_) => {}
                None => corners.push(ListedCorner { name: row.corner.clone(), vdd: row.supply_v }),
            }
            let key = Key::of(&row);
            if rows.iter().any(|other| other.corner == row.corner && other.cell == row.cell && Key::of(other) == key) {
                bail!("{place}: {} at {} lists the row {key} twice", row.cell, row.corner);
            }
            rows.push(row);
        }
        if rows.is_empty() {
            bail!("{} lists no rows", path.display());
        }
        Ok(Listing { path, rows })
    }

    /// Corners in the order of the listing.
    pub fn corners(&self) -> Vec<ListedCorner> {
        let mut corners: Vec<ListedCorner> = Vec::new();
        for row in &self.rows {
            if !corners.iter().any(|corner| corner.name == row.corner) {
                corners.push(ListedCorner { name: row.corner.clone(), vdd: row.supply_v });
            }
        }
        corners
    }

    /// Cells listed with rows of `kind` at `corner`, in the order of the listing.
    pub fn cells(&self, corner: &str, kind: Kind) -> Vec<&str> {
        let mut cells: Vec<&str> = Vec::new();
        for row in self.rows.iter().filter(|row| row.corner == corner && row.kind == kind) {
            if !cells.contains(&row.cell.as_str()) {
                cells.push(&row.cell);
            }
        }
        cells
    }

    /// Keys of a cell's rows of `kind` at `corner`, in the order of the listing.
    pub fn keys(&self, corner: &str, cell: &str, kind: Kind) -> Vec<Key> {
        self.rows
            .iter()
            .filter(|row| row.corner == corner && row.cell == cell && row.kind == kind)
            .map(Key::of)
            .collect()
    }

    /// Names (devices or nodes) of a cell's rows of `kind`, each once, in the order of the listing.
    pub fn names(&self, corner: &str, cell: &str, kind: Kind) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for key in self.keys(corner, cell, kind) {
            if !names.contains(&key.name) {
                names.push(key.name);
            }
        }
        names
    }
}

/// Refuse the rows of one results file unless they hold every listed row of every listed
/// cell exactly once and nothing else.
pub fn check_complete(listing: &Listing, corner: &str, kind: Kind, found: &[(&str, Key)]) -> Result<()> {
    let file = FILE;
    let cells = listing.cells(corner, kind);
    if cells.is_empty() {
        bail!("{} lists no {} rows at {corner}", listing.path.display(), kind.file_name(corner));
    }

    // Find the first listed row that is missing
    for cell in &cells {
        if !found.iter().any(|(name, _)| name == cell) {
            bail!("it holds no rows of {cell}, which {file} lists");
        }
        for key in listing.keys(corner, cell, kind) {
            if !found.iter().any(|(name, row)| name == cell && *row == key) {
                bail!("{cell} lacks the row {key}, which {file} lists");
            }
        }
    }

    // Refuse rows not listed, and repeats, in file order
    for (index, (cell, key)) in found.iter().enumerate() {
        if !cells.contains(cell) {
            bail!("it holds rows of {cell}, which {file} does not list");
        }
        if !listing.keys(corner, cell, kind).contains(key) {
            bail!("{cell} has the row {key}, which {file} does not list");
        }
        if found[..index].iter().any(|(name, row)| name == cell && row == key) {
            bail!("{cell} has the row {key} twice");
        }
    }
    Ok(())
}

/// A complete results file of one corner.
#[derive(Debug)]
pub struct Taken<T> {
    pub corner: String,
    pub vdd: f64,
    pub path: PathBuf,
    pub rows: Vec<T>,
}

/// The files of one kind that a report takes, and the listed corners left out for want of a file.
#[derive(Debug)]
pub struct Files<T> {
    pub taken: Vec<Taken<T>>,
    pub missing: Vec<String>,
}

/// Which corners a report takes: those chosen, each of which must have its file, or else
/// every listed corner that has one. Corners without a file are named on stderr.
pub fn select(results: &Path, listing: &Listing, kind: Kind, chosen: &[String]) -> Result<(Vec<(ListedCorner, PathBuf)>, Vec<String>)> {
    let corners = listing.corners();
    let mut present = Vec::new();
    let mut missing = Vec::new();
    if chosen.is_empty() {
        for corner in corners {
            let path = results.join(kind.file_name(&corner.name));
            if path.exists() {
                present.push((corner, path));
            } else {
                eprintln!("sharq: {}: no results file ({})", corner.name, path.display());
                missing.push(corner.name);
            }
        }
        if present.is_empty() {
            bail!("{} holds no {} for any of the corners {}", results.display(), kind.file_name("CORNER"), missing.join(", "));
        }
        return Ok((present, missing));
    }

    // Take the chosen corners once each, in the order given
    for name in chosen {
        if present.iter().any(|(corner, _): &(ListedCorner, PathBuf)| corner.name == *name) {
            continue;
        }
        let Some(corner) = corners.iter().find(|corner| corner.name == *name) else {
            let known: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            bail!("the corner {name} is not listed in {}; it lists {}", listing.path.display(), known.join(", "));
        };
        let path = results.join(kind.file_name(name));
        if !path.exists() {
            bail!("the corner {name} was chosen, but {} does not exist", path.display());
        }
        present.push((corner.clone(), path));
    }
    Ok((present, missing))
}

/// Read and check the files of one kind.
fn take<T>(
    results: &Path,
    listing: &Listing,
    kind: Kind,
    chosen: &[String],
    read: impl Fn(&Path) -> Result<Vec<T>>,
    key: impl Fn(&T) -> (&str, Key),
) -> Result<Files<T>> {
    let (present, missing) = select(results, listing, kind, chosen)?;
    let mut taken = Vec::new();
    for (corner, path) in present {
        let rows = read(&path)?;
        let found: Vec<(&str, Key)> = rows.iter().map(&key).collect();
        check_complete(listing, &corner.name, kind, &found).with_context(|| format!("{} is incomplete", path.display()))?;
        taken.push(Taken { corner: corner.name, vdd: corner.vdd, path, rows });
    }
    Ok(Files { taken, missing })
}

/// The complete set_CORNER.csv files of a results folder.
pub fn read_set(results: &Path, listing: &Listing, chosen: &[String]) -> Result<Files<SetRow>> {
    take(results, listing, Kind::Strike, chosen, set::read_rows, |row| (row.cell.as_str(), Key::strike(row)))
}

/// The complete stuck_on_CORNER.csv files of a results folder.
pub fn read_stuck_on(results: &Path, listing: &Listing, chosen: &[String]) -> Result<Files<StuckOnRow>> {
    take(results, listing, Kind::StuckOn, chosen, on::read_rows, |row| (row.cell.as_str(), Key::stuck_on(row)))
}

/// The complete stuck-open summaries (stuck_open_CORNER.csv) of a results folder.
pub fn read_stuck_open(results: &Path, listing: &Listing, chosen: &[String]) -> Result<Files<SummaryRow>> {
    let read = |path: &Path| -> Result<Vec<SummaryRow>> { Ok(open::read_summary(path)?.rows.into_iter().map(|(_, row)| row).collect()) };
    take(results, listing, Kind::StuckOpen, chosen, read, |row| (row.cell.as_str(), Key::stuck_open(row)))
}

/// The listed rows of cells at corners, from the operating points of the kit.
pub fn listing_rows(context: &Study, cells: &[Cell], corners: &[Corner]) -> Result<Vec<Listed>> {
    let measured = measure_all(context, cells, corners)?;
    let mut rows = Vec::new();
    for corner in corners {
        for cell in cells {
            let listed = |kind: Kind, name: &str, vector: &str, polarity: &str| Listed {
                corner: corner.name.clone(),
                supply_v: corner.vdd,
                cell: cell.name.clone(),
                kind,
                name: name.to_string(),
                vector: vector.to_string(),
                polarity: polarity.to_string(),
            };

            // Add the strikes that sharq nodes lists, then the stuck faults of every device
            for entry in listed_entries(cell, &measured[&(cell.name.clone(), corner.name.clone())], corner.vdd)? {
                rows.push(listed(Kind::Strike, &entry.node, &entry.vector, &entry.polarity));
            }
            let inputs = cell.inputs();
            let labels: Vec<String> = logic::all_vectors(cell).iter().map(|vector| vector.label(&inputs)).collect();
            for device in on::device_names(cell) {
                for label in &labels {
                    rows.push(listed(Kind::StuckOn, device, label, ""));
                }
            }
            for device in on::device_names(cell) {
                rows.push(listed(Kind::StuckOpen, device, "", ""));
            }
        }
    }
    Ok(rows)
}

/// Settings of `sharq rows`.
pub struct RowsOptions {
    pub cells: Vec<String>,
    pub out: PathBuf,
}

pub fn rows_command(args: RowsOptions) -> Result<()> {
    let context = Study::open()?;
    let mut names: Vec<String> = Vec::new();
    for name in args.cells {
        if !names.contains(&name) {
            names.push(name);
        }
    }
    let cells = context.cells(&names)?;
    println!("listing {} cells at {} corners from their operating points", cells.len(), context.corners.len());
    let rows = listing_rows(&context, &cells, &context.corners)?;
    let names: Vec<&str> = context.corners.iter().map(|corner| corner.name.as_str()).collect();
    let title = results::generator_line("rows", &format!("for {}", names.join(" ")), WHAT);
    results::write_rows(&args.out, &title, &rows)?;
    println!("{} rows written to {}", rows.len(), args.out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::fs;

    use super::*;

    fn listing(text: &str) -> Result<Listing> {
        // Give every call a folder of its own, because tests run in parallel on the same texts
        static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let folder = std::env::temp_dir().join(format!("sharq_listing_{}_{call}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        fs::write(folder.join(FILE), format!("# Test input: a listing\n{}\n{text}", HEADER.join(","))).unwrap();
        let read = Listing::read(&folder);
        fs::remove_dir_all(&folder).unwrap();
        read
    }

    const TWO_CELLS: &str = "\
typ_1p20V_25C,1.2,a,strike,Y,A=0,n
typ_1p20V_25C,1.2,a,strike,Y,A=1,p
typ_1p20V_25C,1.2,b,strike,Y,B=0,n
typ_0p60V_25C,0.6,a,strike,Y,A=0,n
typ_0p60V_25C,0.6,a,stuck_on,MN0,A=0,
typ_0p60V_25C,0.6,a,stuck_open,MN0,,
";

    fn strike(vector: &str, polarity: &str) -> Key {
        Key { kind: Kind::Strike, name: "Y".to_string(), vector: vector.to_string(), polarity: polarity.to_string() }
    }

    fn refusal(found: &[(&str, Key)]) -> String {
        let error = check_complete(&listing(TWO_CELLS).unwrap(), "typ_1p20V_25C", Kind::Strike, found).unwrap_err().to_string();
        println!("{error}");
        error
    }

    #[test]
    fn corners_cells_and_keys_keep_the_listing_order() {
        let listing = listing(TWO_CELLS).unwrap();
        assert_eq!(listing.corners(), [ListedCorner { name: "typ_1p20V_25C".to_string(), vdd: 1.2 }, ListedCorner { name: "typ_0p60V_25C".to_string(), vdd: 0.6 }]);
        assert_eq!(listing.cells("typ_1p20V_25C", Kind::Strike), ["a", "b"]);
        assert_eq!(listing.cells("typ_0p60V_25C", Kind::StuckOpen), ["a"]);
        assert_eq!(listing.keys("typ_1p20V_25C", "a", Kind::Strike), [strike("A=0", "n"), strike("A=1", "p")]);
        assert_eq!(listing.names("typ_0p60V_25C", "a", Kind::StuckOn), ["MN0"]);
    }

    #[test]
    fn a_complete_file_passes_in_any_order() {
        let listing = listing(TWO_CELLS).unwrap();
        let rows = [("b", strike("B=0", "n")), ("a", strike("A=1", "p")), ("a", strike("A=0", "n"))];
        check_complete(&listing, "typ_1p20V_25C", Kind::Strike, &rows).unwrap();
        let reversed: Vec<(&str, Key)> = rows.iter().rev().cloned().collect();
        check_complete(&listing, "typ_1p20V_25C", Kind::Strike, &reversed).unwrap();
    }

    #[test]
    fn a_missing_cell_or_row_is_named() {
        let error = refusal(&[("a", strike("A=0", "n")), ("a", strike("A=1", "p"))]);
        assert_eq!(error, "it holds no rows of b, which study_rows.csv lists");
        let error = refusal(&[("a", strike("A=0", "n")), ("b", strike("B=0", "n"))]);
        assert_eq!(error, "a lacks the row (vector A=1, node Y, polarity p), which study_rows.csv lists");
    }

    #[test]
    fn an_unlisted_cell_row_or_repeat_is_refused() {
        let complete = vec![("a", strike("A=0", "n")), ("a", strike("A=1", "p")), ("b", strike("B=0", "n"))];
        let mut extra = complete.clone();
        extra.push(("c", strike("C=0", "n")));
        assert_eq!(refusal(&extra), "it holds rows of c, which study_rows.csv does not list");
        let mut extra = complete.clone();
        extra.push(("b", strike("B=1", "p")));
        assert_eq!(refusal(&extra), "b has the row (vector B=1, node Y, polarity p), which study_rows.csv does not list");
        let mut twice = complete.clone();
        twice.insert(1, ("a", strike("A=0", "n")));
        assert_eq!(refusal(&twice), "a has the row (vector A=0, node Y, polarity n) twice");
    }

    #[test]
    fn a_garbled_or_contradictory_listing_is_refused() {
        for (text, expected) in [
            ("typ_1p20V_25C,1.2,a,strike,Y,A=0,x\n", "study_rows.csv:3: the row is garbled"),
            ("typ_1p20V_25C,1.2,a,stuck_open,MN0,A=0,\n", "study_rows.csv:3: the row is garbled"),
            ("typ_1p20V_25C,1.2,a,stuck_on,MN0,,\n", "study_rows.csv:3: the row is garbled"),
            ("typ_1p20V_25C,1.2,a,stuck_under,MN0,,\n", "study_rows.csv:3: the row is garbled"),
            ("typ_1p20V_25C,-1.2,a,stuck_open,MN0,,\n", "the supply -1.2 V is not a positive finite number"),
            ("typ_1p20V_25C,1.2,a,stuck_open,MN0,,\ntyp_1p20V_25C,1.0,a,stuck_open,MN1,,\n", "typ_1p20V_25C has the supply 1 V here and 1.2 V above"),
            ("typ_1p20V_25C,1.2,a,stuck_open,MN0,,\ntyp_1p20V_25C,1.2,a,stuck_open,MN0,,\n", "lists the row of MN0 twice"),
            ("", "lists no rows"),
        ] {
            let error = format!("{:#}", listing(text).unwrap_err());
            println!("{error}");
            assert!(error.contains(expected), "{text}: {error}");
        }
    }

    #[test]
    fn a_missing_listing_names_the_command_that_writes_it() {
        let error = Listing::read(Path::new("nowhere")).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("nowhere/study_rows.csv is missing") && error.contains("sharq rows --out nowhere/study_rows.csv"), "{error}");
    }
}
