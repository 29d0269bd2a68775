use clap::Parser;

#[derive(Parser)]
#[command(name = "sharq", version, about = "Single-event and stuck-at robustness of sg13g2_stdcell cells")]
struct Cli {}

fn main() {
    let _cli = Cli::parse();
}
