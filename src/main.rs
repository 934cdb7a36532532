use clap::{Parser, Subcommand};
use codtile::{checks::budget, compile, description};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "codtile", version, about = "Current-source array compiler for sky130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write GDS, LEF and SPICE of every cell of a description
    Build {
        description: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Build only these cells of the description
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Recompute the matching budget and hold the unit fit to it
    Budget { description: PathBuf },
}

fn build(path: &PathBuf, out: &PathBuf, cells: &[String]) -> Result<(), String> {
    let description = description::read(path).map_err(|e| e.to_string())?;
    let views = compile::views(&description, cells).map_err(|e| format!("{}: {}", path.display(), e))?;
    for written in compile::write(&views, out)? {
        println!("wrote {}", written.display());
    }
    Ok(())
}

fn report_budget(path: &PathBuf) -> Result<bool, String> {
    let description = description::read(path).map_err(|e| e.to_string())?;
    let verdict = budget::judge(description.bits, description.unit_sigma_pct)
        .map_err(|e| format!("{}: key bits: {}", path.display(), e))?;
    println!("{}: {} bits, {} unary", description.name, description.bits, description.unary_bits);
    println!("required sigma(Iu)/Iu  {:.3} %", verdict.required_pct);
    println!("unit sigma(Iu)/Iu      {:.3} % ({})", verdict.unit_pct, description.fit_path.display());
    println!("3 sigma INL            {:.3} LSB", verdict.inl_3sigma_lsb);
    println!("{}", if verdict.met { "budget met" } else { "budget missed" });
    Ok(verdict.met)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Build { description, out, cells } => build(description, out, cells).map(|_| true),
        Command::Budget { description } => report_budget(description),
    };
    match result {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(message) => {
            eprintln!("codtile: {}", message);
            ExitCode::from(2)
        }
    }
}
