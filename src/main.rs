use clap::{Parser, Subcommand};
use codtile::{array, checks, checks::budget, compile, description};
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
    /// Print the SPICE of one cell of a description
    Netlist { description: PathBuf, cell: String },
    /// Recompute the matching budget and hold the unit fit to it
    Budget { description: PathBuf },
    /// Search the switching sequence and print each gradient profile's worst INL
    Sequence {
        description: PathBuf,
        /// Judge this sequence file instead of searching
        #[arg(long)]
        check: Option<PathBuf>,
        /// Write the sequence here instead of the description's sequence file
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Check that every declared ring is present, closed and encloses the matrix
    CheckRings {
        description: PathBuf,
        /// The sources GDS; default build/gds/NAME_sources.gds
        #[arg(long)]
        gds: Option<PathBuf>,
    },
    /// Check that every tail pin reaches through the drawn metal the units of its slot in the sequence
    CheckOrder {
        description: PathBuf,
        /// The sources GDS; default build/gds/NAME_sources.gds
        #[arg(long)]
        gds: Option<PathBuf>,
    },
}

fn build(path: &PathBuf, out: &PathBuf, cells: &[String]) -> Result<(), String> {
    let description = description::read(path).map_err(|e| e.to_string())?;
    let views = compile::views(&description, cells).map_err(|e| format!("{}: {}", path.display(), e))?;
    for written in compile::write(&views, out)? {
        println!("wrote {}", written.display());
    }
    Ok(())
}

fn netlist(path: &PathBuf, cell: &str) -> Result<bool, String> {
    let description = description::read(path).map_err(|e| e.to_string())?;
    let subckt = compile::schematic(&description, cell).map_err(|e| format!("{}: {}", path.display(), e))?;
    print!("{}", codtile::views::spice::text(&subckt, &path.display().to_string()));
    Ok(true)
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
        Command::Netlist { description, cell } => netlist(description, cell),
        Command::Budget { description } => report_budget(description),
        Command::Sequence { description, check, out } => {
            array::search::run(description, check.as_deref(), out.as_deref())
        }
        Command::CheckRings { description, gds } => checks::rings::run(description, gds.as_deref()),
        Command::CheckOrder { description, gds } => checks::order::run(description, gds.as_deref()),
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
