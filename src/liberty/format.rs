pub(super) fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }

    // Round to six significant digits before the exponent is chosen, because 999999.7 becomes 1e6.
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').unwrap_or((&scientific, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    if (-5..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        trim_zeros(format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_zeros(mantissa.to_string()))
    }
}

fn trim_zeros(text: String) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(0.0186), "0.0186");
        assert_eq!(number(52.6176), "52.6176");
        assert_eq!(number(0.1 + 0.2), "0.3");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(0.123456789), "0.123457");
        assert_eq!(number(999999.7), "1e6");
        assert_eq!(number(1.27008e6), "1.27008e6");
        assert_eq!(number(2.5e-7), "2.5e-7");
    }
}
