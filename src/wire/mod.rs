pub mod check;
pub mod itf;
pub mod ladder;
pub mod law;
pub mod nets;
pub mod rule;

use anyhow::{bail, Result};
use std::path::Path;

// Stand-in until the ITF reader lands: (ohm/m, F/m) at minimum width
pub fn units(_itf: &Path, layer: &str) -> Result<(f64, f64)> {
    let eps = 2.0 * 4.1 * 8.8541878128e-12;
    Ok(match layer {
        "Metal1" => (0.110 / 0.16e-6, eps * (0.16 / 1.08 + 0.42 / 0.18)),
        "Metal2" => (0.088 / 0.2e-6, eps * (0.2 / 0.5 + 0.49 / 0.21)),
        "TopMetal1" => (0.018 / 1.5e-6, eps * (1.5 / 0.85 + 2.0 / 1.5)),
        _ => bail!("no layer {layer}"),
    })
}
