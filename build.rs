//! Build script: the commit that a generated file names

use std::process::Command;

fn main() {
    // Name the commit with a dirty mark, or say that no repository was found
    let described = Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=12"])
        .output()
        .ok()
        .filter(|output| output.status.success())
        .and_then(|output| String::from_utf8(output.stdout).ok())
        .map(|text| text.trim().to_string())
        .filter(|text| !text.is_empty())
        .unwrap_or_else(|| "unknown (no git repository at build time)".to_string());
    println!("cargo:rustc-env=SHARQ_COMMIT={described}");

    // Rerun on a commit, a checkout or a change of the sources, so the dirty mark stays true
    for path in [".git/HEAD", ".git/index", ".git/refs", "src", "templates", "sta"] {
        println!("cargo:rerun-if-changed={path}");
    }
}
