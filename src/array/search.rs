use std::path::Path;

pub fn run(_description: &Path, _check: Option<&Path>, _out: Option<&Path>) -> Result<bool, String> {
    Err("the sequence search is not written yet".to_string())
}
