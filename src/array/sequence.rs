use crate::description::Description;
use std::path::Path;

/// The switching sequence: the slot of each unary cell in the order in which the cells
/// turn on (T0 first), and the slot of the binary block.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequence {
    pub grid: u32,
    pub binary: (u32, u32),
    pub unary: Vec<(u32, u32)>,
}

impl Sequence {
    /// Every slot of the grid is used once, and the binary block is where the description puts it.
    pub fn check(&self, description: &Description) -> Result<(), String> {
        if self.grid != description.grid {
            return Err(format!("a grid of {} blocks, and the description has {}", self.grid, description.grid));
        }
        if self.binary != description.lsb_slot {
            return Err(format!(
                "the binary block at {:?}, and the description puts it at {:?}",
                self.binary, description.lsb_slot
            ));
        }
        if self.unary.len() != description.unary_cells() as usize {
            return Err(format!(
                "{} unary cells, and the description has {}",
                self.unary.len(),
                description.unary_cells()
            ));
        }
        let mut seen = vec![false; (self.grid * self.grid) as usize];
        for &(column, row) in self.unary.iter().chain(std::iter::once(&self.binary)) {
            if column >= self.grid || row >= self.grid {
                return Err(format!("slot {} {} is off the grid", column, row));
            }
            let index = (row * self.grid + column) as usize;
            if seen[index] {
                return Err(format!("slot {} {} is used twice", column, row));
            }
            seen[index] = true;
        }
        Ok(())
    }

    /// The file's text, after comment lines that say where it came from.
    pub fn text(&self, comments: &[String]) -> String {
        let mut text = String::new();
        for line in comments {
            text.push_str(&format!("# {}\n", line));
        }
        text.push_str(&format!("grid {}\n", self.grid));
        text.push_str(&format!("binary {} {}\n", self.binary.0, self.binary.1));
        for (index, (column, row)) in self.unary.iter().enumerate() {
            text.push_str(&format!("T{} {} {}\n", index, column, row));
        }
        text
    }

    pub fn parse(text: &str) -> Result<Sequence, String> {
        let mut grid = None;
        let mut binary = None;
        let mut unary = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let fail = |what: &str| format!("line {}: {}: {}", number + 1, what, line);
            let words: Vec<&str> = line.split_whitespace().collect();
            let numbers = |count: usize| -> Result<Vec<u32>, String> {
                if words.len() != count + 1 {
                    return Err(fail(&format!("expected {} numbers", count)));
                }
                words[1..].iter().map(|w| w.parse::<u32>().map_err(|_| fail("not a slot number"))).collect()
            };
            match words[0] {
                "grid" if grid.is_none() => grid = Some(numbers(1)?[0]),
                "binary" if binary.is_none() => {
                    let slot = numbers(2)?;
                    binary = Some((slot[0], slot[1]));
                }
                name if name.strip_prefix('T') == Some(&unary.len().to_string()) => {
                    let slot = numbers(2)?;
                    unary.push((slot[0], slot[1]));
                }
                _ => return Err(fail("unexpected line")),
            }
        }
        Ok(Sequence {
            grid: grid.ok_or("no grid line")?,
            binary: binary.ok_or("no binary line")?,
            unary,
        })
    }

    /// Reads the description's sequence file and holds it to the description.
    pub fn read(description: &Description) -> Result<Sequence, String> {
        Sequence::read_file(&description.sequence_path, description)
    }

    pub fn read_file(path: &Path, description: &Description) -> Result<Sequence, String> {
        let text = std::fs::read_to_string(path).map_err(|e| {
            format!("{}: can't read the sequence ({}); `codtile sequence` writes it", path.display(), e)
        })?;
        let sequence = Sequence::parse(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        sequence.check(description).map_err(|e| format!("{}: {}", path.display(), e))?;
        Ok(sequence)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn four() -> Sequence {
        Sequence {
            grid: 2,
            binary: (0, 1),
            unary: vec![(1, 1), (0, 0), (1, 0)],
        }
    }

    #[test]
    fn text_reads_back() {
        let sequence = four();
        let text = sequence.text(&["written by a test".to_string()]);
        assert!(text.starts_with("# written by a test\ngrid 2\nbinary 0 1\nT0 1 1\n"));
        assert_eq!(Sequence::parse(&text).unwrap(), sequence);
    }

    #[test]
    fn garbled_lines_fail() {
        for text in [
            "grid 2\nbinary 0 1\nT0 1 1\nT2 0 0\n",
            "grid 2\nbinary 0 1\nT0 1 x\n",
            "grid 2\nbinary 0 1\nT0 1\n",
            "grid 2\ngrid 2\nbinary 0 1\n",
            "binary 0 1\nT0 1 1\n",
            "grid 2\nT0 1 1\n",
            "grid 2\nbinary 0 1\nslot 1 1\n",
        ] {
            assert!(Sequence::parse(text).is_err(), "{}", text);
        }
    }
}
