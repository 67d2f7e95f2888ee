use busarc::cell::{CellDef, CellTable, Direction, Expect, Group, OutputCap, PinDef};
use busarc::deck::{self, Setting, Template, Thresholds};
use busarc::kit::{extract_subckt, kit_corner, Corner, Kit, Netlist, KIT_NAME};
use busarc::pin_cap;
use busarc::result::PinRun;
use std::path::{Path, PathBuf};

mod common;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn folder(name: &str) -> PathBuf {
    let folder = common::scratch("pin-cap", name);
    let kit = Kit::from_env(KIT_NAME).unwrap();
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit")).unwrap();
    folder
}

fn thresholds() -> Thresholds {
    Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap()
}

fn setting<'a>(
    corner: &'a Corner,
    netlist: &'a Netlist,
    thresholds: &'a Thresholds,
) -> Setting<'a> {
    Setting {
        corner,
        netlist,
        models: "test",
        ngspice: "test",
        thresholds,
    }
}

fn input(name: &str, state: &str) -> PinDef {
    PinDef {
        name: name.to_string(),
        direction: Direction::Input,
        clock: false,
        function: None,
        states: vec![state.to_string()],
    }
}

// A cell of two inputs whose pin A is a known resistor and capacitor.
fn rc_cell() -> CellDef {
    CellDef {
        name: "rc_load".to_string(),
        group: Group::Ff,
        state: ["IQ".to_string(), "IQN".to_string()],
        clocked_on: None,
        next_state: None,
        enable: None,
        data_in: None,
        clock_gate: None,
        test_enable: None,
        clear: None,
        preset: None,
        expect: Expect {
            intrinsic_ns: 0.1,
            drive_kohm: 1.0,
        },
        pin: vec![input("A", "B=1"), input("B", "A=0")],
        family: Vec::new(),
        output_cap: OutputCap {
            deck: String::new(),
            ramp_ps: 20.0,
            side: Default::default(),
        },
    }
}

fn transient(folder: &Path, deck: &str, pin: &str, vdd: f64) -> PinRun {
    let run = busarc::ngspice::run(folder, deck, "pin_cap").unwrap();
    pin_cap::pin_run(pin, &run.measures, vdd).unwrap()
}

// A linear ramp of length T into R and C leaves the capacitor at
// V (1 - tau/T (1 - exp(-T/tau))) when the ramp ends, and the fall mirrors it,
// so each edge's window holds C times that voltage.
#[test]
fn window_on_a_known_resistor_and_capacitor() {
    let (resistance, capacitance) = (25e3, 2e-15);
    let corner = kit_corner("tt").unwrap();
    let text = std::fs::read_to_string(root().join("tests/cases/pin_cap_rc.sp")).unwrap();
    let netlist = extract_subckt(&text, "rc_load").unwrap();
    let thresholds = thresholds();
    let template = Template::load(root(), deck::PIN_CAP_TEMPLATE).unwrap();
    let deck = deck::pin_cap_deck(
        &template.text,
        &rc_cell(),
        "A",
        "B=1",
        &setting(&corner, &netlist, &thresholds),
    )
    .unwrap();
    assert!(deck.contains("vb B 0 1.2"), "{deck}");
    let run = transient(&folder("rc"), &deck, "A", corner.vdd);

    let tau = resistance * capacitance;
    let ramp = deck::PIN_RAMP;
    let share = 1.0 - tau / ramp * (1.0 - (-ramp / tau).exp());
    let window = capacitance * share;
    assert!(share < 0.6, "{share}");
    for (edge, found) in [("rise", run.rise), ("fall", run.fall)] {
        assert!(
            (found / window - 1.0).abs() < 0.01,
            "{edge}: {found:e} F against {window:e} F"
        );
    }
    for (edge, found) in [("rise", run.rise_settled), ("fall", run.fall_settled)] {
        assert!(
            (found / capacitance - 1.0).abs() < 0.01,
            "{edge} settled: {found:e} F against {capacitance:e} F"
        );
    }
}

// D of sg13g2_dfrbp_1 with the clock high at tt
struct Flop {
    corner: Corner,
    netlist: Netlist,
    table: CellTable,
    thresholds: Thresholds,
}

impl Flop {
    fn new() -> Flop {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        Flop {
            corner: kit_corner("tt").unwrap(),
            netlist: kit.subckt("sg13g2_dfrbp_1").unwrap(),
            table: CellTable::load(&root().join("cells/sg13g2.toml")).unwrap(),
            thresholds: thresholds(),
        }
    }

    fn deck(&self, template: &str, ac: bool) -> String {
        let cell = self.table.get("sg13g2_dfrbp_1").unwrap();
        let setting = setting(&self.corner, &self.netlist, &self.thresholds);
        let template = Template::load(root(), template).unwrap();
        let render = if ac {
            deck::pin_cap_ac_deck
        } else {
            deck::pin_cap_deck
        };
        let deck = render(&template.text, cell, "D", STATE, &setting).unwrap();
        let needed = if ac {
            vec![deck::CURRENT_IMAG.to_string()]
        } else {
            vec![
                deck::CHARGE_RISE.to_string(),
                deck::CHARGE_FALL.to_string(),
                deck::CHARGE_RISE_SETTLED.to_string(),
                deck::CHARGE_FALL_SETTLED.to_string(),
            ]
        };
        template.check_measures(&deck, &needed).unwrap();
        deck
    }
}

const STATE: &str = "CLK=1 RESET_B=1";
const AC_BAND: f64 = 0.25; // keeps out a doubled or halved window

#[test]
#[ignore = "listed miss: at mid-rail the first stage's Miller gain gives 8.84 fF against a window of 1.50 fF (rise) and 1.54 fF (fall)"]
fn window_against_small_signal_at_mid_rail() {
    let flop = Flop::new();
    let folder = folder("ac");
    let window = transient(
        &folder,
        &flop.deck(deck::PIN_CAP_TEMPLATE, false),
        "D",
        flop.corner.vdd,
    );
    let run =
        busarc::ngspice::run(&folder, &flop.deck(deck::PIN_CAP_AC_TEMPLATE, true), "ac").unwrap();
    let small_signal = pin_cap::ac_capacitance("D", &run.measures).unwrap();
    for (edge, found) in [("rise", window.rise), ("fall", window.fall)] {
        for (scale, inside) in [(1.0, true), (2.0, false), (0.5, false)] {
            let ratio = scale * found / small_signal;
            assert_eq!(
                (ratio - 1.0).abs() <= AC_BAND,
                inside,
                "{edge} x{scale}: window {found:e} F against {small_signal:e} F at mid-rail"
            );
        }
    }
}

// Small-signal capacitance of D at every 24th of the swing, rails included.
fn small_signal_over_the_swing(flop: &Flop, folder: &Path) -> Vec<f64> {
    let mid_rail = flop.deck(deck::PIN_CAP_AC_TEMPLATE, true);
    let held = format!("dc {:.6} ac 1", 0.5 * flop.corner.vdd);
    assert_eq!(mid_rail.matches(&held).count(), 1, "{mid_rail}");
    (0..=SWING_STEPS)
        .map(|step| {
            let level = flop.corner.vdd * step as f64 / SWING_STEPS as f64;
            let deck = mid_rail.replace(&held, &format!("dc {level:.6} ac 1"));
            let run = busarc::ngspice::run(folder, &deck, "swing").unwrap();
            pin_cap::ac_capacitance("D", &run.measures).unwrap()
        })
        .collect()
}

const SWING_STEPS: usize = 24;

fn swing_mean(capacitances: &[f64]) -> f64 {
    let inner: f64 = capacitances[1..SWING_STEPS].iter().sum();
    (inner + 0.5 * (capacitances[0] + capacitances[SWING_STEPS])) / SWING_STEPS as f64
}

// The settled charge over the swing is the small-signal capacitance averaged
// over the pin's DC level, because every internal node has come to rest. The
// band of 3% holds the trapezoid error of 24 steps and keeps out a factor of
// two.
#[test]
fn settled_window_against_small_signal_over_the_swing() {
    let flop = Flop::new();
    let folder = folder("swing");
    let window = transient(
        &folder,
        &flop.deck(deck::PIN_CAP_TEMPLATE, false),
        "D",
        flop.corner.vdd,
    );
    let mean = swing_mean(&small_signal_over_the_swing(&flop, &folder));

    for (edge, found) in [("rise", window.rise_settled), ("fall", window.fall_settled)] {
        for (scale, inside) in [(1.0, true), (2.0, false), (0.5, false)] {
            assert_eq!(
                (scale * found / mean - 1.0).abs() <= 0.03,
                inside,
                "{edge} settled x{scale}: {found:e} F against {mean:e} F over the swing"
            );
        }
    }
}

// The window must lie between the small-signal capacitance at a rail, where
// the input stage has no gain and so no Miller charge, and its mean over the
// swing, which is the whole quasi-static charge. The lower bound takes the
// smaller of the two rails.
#[test]
fn window_between_the_rail_and_the_swing_mean() {
    let flop = Flop::new();
    let folder = folder("bracket");
    let window = transient(
        &folder,
        &flop.deck(deck::PIN_CAP_TEMPLATE, false),
        "D",
        flop.corner.vdd,
    );
    let capacitances = small_signal_over_the_swing(&flop, &folder);
    let rail = capacitances[0].min(capacitances[SWING_STEPS]);
    let mean = swing_mean(&capacitances);
    assert!(rail < mean, "rail {rail:e} F, swing mean {mean:e} F");

    for (edge, found) in [("rise", window.rise), ("fall", window.fall)] {
        for (scale, inside) in [(1.0, true), (2.0, false), (0.5, false)] {
            let value = scale * found;
            assert_eq!(
                rail <= value && value <= mean,
                inside,
                "{edge} x{scale}: window {value:e} F against rail {rail:e} F and swing mean {mean:e} F"
            );
        }
    }
}
