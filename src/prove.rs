pub const BOUND_PERCENT: f64 = 5.0;
pub const BOUND_SECONDS: f64 = 2e-12;

pub fn bound(measured: f64) -> f64 {
    (measured.abs() * BOUND_PERCENT / 100.0).max(BOUND_SECONDS)
}

pub fn ratio(predicted: f64, measured: f64) -> f64 {
    (predicted - measured).abs() / bound(measured)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_switches_at_forty_picoseconds() {
        let close = |a: f64, b: f64| (a - b).abs() < 1e-24;
        assert!(close(bound(100e-12), 5e-12));
        assert!(close(bound(-100e-12), 5e-12));
        assert!(close(bound(40e-12), 2e-12));
        assert_eq!(bound(10e-12), 2e-12);
        assert_eq!(bound(0.0), 2e-12);
    }

    #[test]
    fn nan_has_no_ratio() {
        assert!(ratio(f64::NAN, 1e-10).is_nan());
        assert!(ratio(1e-10, f64::NAN).is_nan());
    }
}
