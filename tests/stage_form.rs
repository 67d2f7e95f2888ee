use busarc::deck::Thresholds;
use busarc::stage::{self, Anchor, Floor, Form, Levels, SLEW_DOMINATED};
use std::path::Path;

const CASE: &str = "tests/cases/slgcp_tt_anchors.csv";
const NINE: usize = 9;

// ANCHORS OF THE CLOCK GATE

struct EdgeAnchors {
    edge: String,
    anchors: Vec<Anchor>, // nine, then the eight of a slew-dominated family
}

fn read_case() -> Vec<EdgeAnchors> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(CASE);
    let text = std::fs::read_to_string(&path).expect(CASE);
    let mut edges: Vec<EdgeAnchors> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.starts_with('#') || line.starts_with("arc,") {
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        assert_eq!(fields.len(), 6, "{CASE}:{}: {line}", number + 1);
        let value = |k: usize| -> f64 {
            fields[k]
                .parse()
                .unwrap_or_else(|_| panic!("{CASE}:{}: {}", number + 1, fields[k]))
        };
        let anchor = Anchor {
            slew: value(2) * 1e-12,
            load: value(3) * 1e-15,
            delay: value(4) * 1e-12,
            transition: value(5) * 1e-12,
        };
        match edges.iter_mut().find(|e| e.edge == fields[1]) {
            Some(edge) => edge.anchors.push(anchor),
            None => edges.push(EdgeAnchors {
                edge: fields[1].to_string(),
                anchors: vec![anchor],
            }),
        }
    }
    assert_eq!(edges.len(), 2, "rise and fall in {CASE}");
    for edge in &edges {
        assert_eq!(edge.anchors.len(), 17, "{} anchors in {CASE}", edge.edge);
    }
    edges
}

fn slews(anchors: &[Anchor]) -> (f64, f64) {
    let low = anchors.iter().map(|a| a.slew).fold(f64::INFINITY, f64::min);
    let high = anchors.iter().map(|a| a.slew).fold(0.0, f64::max);
    (low, high)
}

fn smallest_load(anchors: &[Anchor]) -> f64 {
    anchors.iter().map(|a| a.load).fold(f64::INFINITY, f64::min)
}

fn levels(edge: &str) -> Levels {
    Levels::new(
        &Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap(),
        edge == "rise",
    )
}

// Sets the slowest anchor at the smallest load to ratio times the fastest one.
fn with_ratio(anchors: &[Anchor], ratio: f64) -> Vec<Anchor> {
    let (fast, slow) = slews(anchors);
    let load = smallest_load(anchors);
    let fastest = anchors
        .iter()
        .find(|a| a.slew == fast && a.load == load)
        .unwrap()
        .transition;
    let mut changed = anchors.to_vec();
    for anchor in &mut changed {
        if anchor.slew == slow && anchor.load == load {
            anchor.transition = fastest * ratio;
        }
    }
    changed
}

// RULE

#[test]
fn clock_gate_is_slew_dominated_on_both_edges() {
    for edge in read_case() {
        let nine = &edge.anchors[..NINE];
        let ratio = stage::slew_ratio(nine, slews(nine), smallest_load(nine)).unwrap();
        assert!(ratio > 3.0, "{} ratio {ratio}", edge.edge);
        assert_eq!(stage::form_of(ratio), Form::Root);
    }
}

#[test]
fn rule_under_at_and_over_its_threshold() {
    let edge = &read_case()[0];
    let nine = &edge.anchors[..NINE];
    let (range, load) = (slews(nine), smallest_load(nine));
    for (ratio, form) in [
        (SLEW_DOMINATED * (1.0 - 1e-6), Form::Linear),
        (SLEW_DOMINATED, Form::Linear),
        (SLEW_DOMINATED * (1.0 + 1e-6), Form::Root),
    ] {
        let found = stage::slew_ratio(&with_ratio(nine, ratio), range, load).unwrap();
        assert!(
            (found - ratio).abs() <= 1e-12 * ratio,
            "{found} against {ratio}"
        );
        assert_eq!(stage::form_of(found), form, "ratio {found}");
    }
}

#[test]
fn rule_needs_both_of_its_anchors() {
    let edge = &read_case()[0];
    let nine = &edge.anchors[..NINE];
    let (range, load) = (slews(nine), smallest_load(nine));
    for slew in [range.0, range.1] {
        let missing: Vec<Anchor> = nine
            .iter()
            .filter(|a| !(a.slew == slew && a.load == load))
            .copied()
            .collect();
        let error = stage::slew_ratio(&missing, range, load).unwrap_err();
        assert!(
            error
                .to_string()
                .contains(&format!("{:.1} ps", slew * 1e12)),
            "{error}"
        );
    }
}

// TWELVE-PARAMETER FIT

#[test]
fn root_floor_fits_the_clock_gate_anchors() {
    for edge in read_case() {
        let range = slews(&edge.anchors);
        let fit = stage::fit(&edge.anchors, range, levels(&edge.edge), Form::Root).unwrap();
        assert!(
            matches!(fit.stage.floor, Floor::Root { k_f, s_k } if k_f > 0.0 && s_k > 0.0),
            "{:?}",
            fit.stage
        );
        assert!(
            fit.worst_ratio < 1.0,
            "{} worst anchor at {:.2} of the bound",
            edge.edge,
            fit.worst_ratio
        );
    }
}
