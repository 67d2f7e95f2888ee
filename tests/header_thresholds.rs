mod common;

use busarc::cell::CellTable;
use busarc::deck::{self, Setting, Template, Thresholds};
use busarc::kit::{kit_corner, Kit, KIT_NAME};
use busarc::liberty;
use busarc::stage::Levels;
use std::path::{Path, PathBuf};

const TT_LIBERTY: &str = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// A kit under its own PDK root whose tt Liberty header gives other slew thresholds.
fn temporary_kit(lower: u32, upper: u32) -> PathBuf {
    let dir = common::scratch("kit", &format!("{lower}-{upper}"));
    common::temporary_kit(&dir, TT_LIBERTY, |text| {
        let mut edited = text;
        for (kind, old, new) in [("lower", 20, lower), ("upper", 80, upper)] {
            for edge in ["rise", "fall"] {
                let line = format!("slew_{kind}_threshold_pct_{edge} : {old};");
                assert_eq!(edited.matches(&line).count(), 1, "{line}");
                edited =
                    edited.replace(&line, &format!("slew_{kind}_threshold_pct_{edge} : {new};"));
            }
        }
        Some(edited)
    })
}

fn header_thresholds(pdk_root: &Path) -> anyhow::Result<Thresholds> {
    let kit = Kit::open(pdk_root, KIT_NAME)?;
    let header = liberty::read_kit(&kit.liberty("tt")?)?.header()?;
    busarc::flow::thresholds(&header)
}

fn close(found: f64, wanted: f64) -> bool {
    (found - wanted).abs() <= 1e-15 * wanted.abs()
}

// Each rendered clock ramp of sg13g2_dfrbp_1, as (start, end) in seconds.
fn clock_ramps(deck: &str) -> Vec<(f64, f64)> {
    let line = deck.lines().find(|line| line.starts_with("vclk ")).unwrap();
    let words: Vec<f64> = line
        .split_once("pwl(")
        .unwrap()
        .1
        .trim_end_matches(')')
        .split_whitespace()
        .map(|word| word.trim_end_matches('n').parse().unwrap())
        .collect();
    [2, 6, 10]
        .iter()
        .map(|&k| (words[k] * 1e-9, words[k + 2] * 1e-9))
        .collect()
}

fn render(pdk_root: &Path, thresholds: &Thresholds, slew: f64) -> String {
    let kit = Kit::open(pdk_root, KIT_NAME).unwrap();
    let corner = kit_corner("tt").unwrap();
    let netlist = kit.subckt("sg13g2_dfrbp_1").unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let table = CellTable::load(&root.join("cells/sg13g2.toml")).unwrap();
    let cell = table.get("sg13g2_dfrbp_1").unwrap();
    let template = Template::load(root, &cell.family[0].deck).unwrap();
    let setting = Setting {
        corner: &corner,
        netlist: &netlist,
        models: "test",
        ngspice: "test",
        thresholds,
    };
    deck::timing_deck(
        &template.text,
        cell,
        0,
        &cell.family[0].side[0],
        &setting,
        slew,
        5e-15,
    )
    .unwrap()
}

#[test]
fn narrower_and_wider_slew_thresholds_are_followed() {
    let slew = 75e-12;
    for (lower, upper, share, v_low, v_high, start, end) in [
        (
            30,
            70,
            0.4,
            "0.360000",
            "0.840000",
            (1.0f64 / 0.7).ln(),
            (1.0f64 / 0.3).ln(),
        ),
        (
            10,
            90,
            0.8,
            "0.120000",
            "1.080000",
            (1.0f64 / 0.9).ln(),
            10f64.ln(),
        ),
    ] {
        let root = temporary_kit(lower, upper);
        let thresholds = header_thresholds(&root).unwrap();
        assert_eq!(
            (thresholds.lower_pct, thresholds.upper_pct),
            (lower as f64, upper as f64)
        );
        assert_eq!((thresholds.input_pct, thresholds.output_pct), (50.0, 50.0));
        assert_eq!(thresholds.slew_share(), share);

        let deck = render(&root, &thresholds, slew);
        for (from, to) in clock_ramps(&deck) {
            assert!(
                ((to - from) - slew / share).abs() < 2e-15,
                "{lower}/{upper}: ramp {:e} s",
                to - from
            );
        }
        assert!(
            deck.contains(&format!(
                "meas tran slew_q_rise trig v(Q) val={v_low} rise=1"
            )),
            "{deck}"
        );
        assert!(
            deck.contains(&format!("targ v(Q) val={v_high} rise=1")),
            "{deck}"
        );
        assert!(
            deck.contains(&format!(
                "meas tran slew_q_fall trig v(Q) val={v_high} fall=1"
            )),
            "{deck}"
        );
        assert!(deck.contains("trig v(CLK) val=0.600000 rise=1"), "{deck}");

        for rises in [true, false] {
            let levels = Levels::new(&thresholds, rises);
            assert!(close(levels.delay, 2f64.ln()), "{levels:?}");
            assert!(
                close(levels.start, start) && close(levels.end, end),
                "{lower}/{upper}: {levels:?}"
            );
        }
        let _ = std::fs::remove_dir_all(root.parent().unwrap());
    }
}

// The kit's own header keeps the ramp and the levels of the fixed 20/80 code to the bit.
#[test]
fn kit_header_keeps_the_old_ramp_and_levels() {
    let thresholds = header_thresholds(&common::pdk_root()).unwrap();
    assert_eq!(
        thresholds.ramp(75e-12).to_bits(),
        (75e-12f64 / 0.6).to_bits()
    );
    for rises in [true, false] {
        let levels = Levels::new(&thresholds, rises);
        assert_eq!(levels.delay.to_bits(), std::f64::consts::LN_2.to_bits());
        assert_eq!(
            levels.start.to_bits(),
            0.223_143_551_314_209_76f64.to_bits()
        );
        assert_eq!(levels.end.to_bits(), 1.609_437_912_434_100_3f64.to_bits());
    }
    let deck = render(&common::pdk_root(), &thresholds, 75e-12);
    for (from, to) in clock_ramps(&deck) {
        assert!(
            ((to - from) - 125e-12).abs() < 2e-15,
            "ramp {:e} s",
            to - from
        );
    }
}

#[test]
fn header_with_crossed_slew_thresholds_is_refused() {
    for (lower, upper) in [(80, 20), (50, 50)] {
        let root = temporary_kit(lower, upper);
        let error = format!("{:#}", header_thresholds(&root).unwrap_err());
        let _ = std::fs::remove_dir_all(root.parent().unwrap());
        assert!(
            error.contains("slew_lower_threshold_pct") && error.contains("not below"),
            "{error}"
        );
    }
    let root = temporary_kit(49, 50);
    assert!(header_thresholds(&root).is_ok());
    let _ = std::fs::remove_dir_all(root.parent().unwrap());
}
