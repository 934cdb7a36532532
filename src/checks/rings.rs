use std::path::Path;

pub fn run(_description: &Path, _gds: Option<&Path>) -> Result<bool, String> {
    Err("the ring check is not written yet".to_string())
}
