use busarc::deck::{force_schedule, gate_sources, node_capacitance, ForceRamp};
use busarc::kit::extract_subckt;
use busarc::kit::output_stage::split_output_stages;
use std::collections::BTreeMap;
use std::process::Command;

const VDD: f64 = 1.2;

fn ngspice(name: &str, deck: &str) -> BTreeMap<String, f64> {
    let dir = std::env::temp_dir().join(format!("busarc-node-cap-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&dir)
        .output()
        .expect("ngspice on PATH");
    let text = String::from_utf8_lossy(&output.stdout).into_owned()
        + &String::from_utf8_lossy(&output.stderr);
    let measures = busarc::ngspice::parse_output(deck, &text).unwrap();
    let _ = std::fs::remove_dir_all(&dir);
    measures
}

// Ramps of the first held state, the source that forces them and their measures
fn forced_q(end_state: &str) -> (Vec<ForceRamp>, f64, String, String) {
    let (ramps, end) = force_schedule(&[("Q".to_string(), false)], 20e-12);
    let ramps: Vec<ForceRamp> = ramps.into_iter().filter(|r| r.state == end_state).collect();
    let mut points = vec![format!("0 {}", if ramps[0].up { 0.0 } else { VDD })];
    let mut measures = Vec::new();
    for ramp in &ramps {
        let (from, to) = if ramp.up { (0.0, VDD) } else { (VDD, 0.0) };
        points.push(format!(
            "{:e} {from} {:e} {to}",
            ramp.start,
            ramp.start + ramp.length
        ));
        measures.push(format!(
            "meas tran {} integ i(vforce_q) from={:e} to={:e}",
            ramp.measure(),
            ramp.start,
            ramp.start + ramp.length
        ));
    }
    let force = format!("vforce_q q 0 pwl({})", points.join(" "));
    (ramps, end, force, measures.join("\n"))
}

fn capacitances(ramps: &[ForceRamp], measures: &BTreeMap<String, f64>) -> Vec<(String, f64)> {
    ramps
        .iter()
        .filter(|r| !r.double)
        .map(|ramp| {
            let mut twin = ramp.clone();
            twin.double = true;
            let found = node_capacitance(
                ramp.up,
                measures[&ramp.measure()],
                measures[&twin.measure()],
                VDD,
            );
            (ramp.measure(), found)
        })
        .collect()
}

// A forced node with a known resistor and capacitor to ground stands in for an
// output held by its driver; the two-ramp method must give back the capacitor.
#[test]
fn two_ramp_method_recovers_a_known_capacitor() {
    let (resistance, capacitance) = (3.0e3, 2.0e-15);
    let (ramps, end, force, measures) = forced_q("reset");
    let deck = format!(
        "* two-ramp capacitance on a known RC\n{force}\nr1 q 0 {resistance}\nc1 q 0 {capacitance}\n.control\ntran 0.1p {end:e} 0 0.5p\n{measures}\nquit\n.endc\n.end\n",
    );
    for (measure, found) in capacitances(&ramps, &ngspice("rc", &deck)) {
        assert!(
            (found / capacitance - 1.0).abs() < 0.01,
            "{measure}: {found:e} F"
        );
    }
}

// An inverter whose devices carry only a linear gate-drain overlap (level 1 with
// CGDO and no oxide, junction or source overlap), 1 fF in all, beside 2 fF of
// load. With the gate held the overlap counts once, so the node reads 3 fF, and
// with the gate ramped against the output it counts twice, so 4 fF.
#[test]
fn ramped_gate_counts_the_overlap_twice() {
    let (load, overlap) = (2.0e-15, 1.0e-15);
    let subckt = "\
.subckt standin Q A VDD VSS
MP Q A VDD VDD stand_pmos w=1u l=0.13u
MN Q A VSS VSS stand_nmos w=1u l=0.13u
CL Q VSS 2f
.ends
";
    let models = "\
.model stand_nmos nmos level=1 vto=0.4 kp=200u cgdo=0.5n
.model stand_pmos pmos level=1 vto=-0.4 kp=100u cgdo=0.5n
";
    let netlist = extract_subckt(subckt, "standin").unwrap();
    let (split, gates) = split_output_stages(&netlist, &["Q".to_string()]).unwrap();
    assert_eq!(gates[0].net, "A");
    assert_eq!(gates[0].devices, ["MP", "MN"]);

    // both held states, output low then high
    for (state, gate_level) in [("reset", VDD), ("set", 0.0)] {
        let (ramps, end, force, measures) = forced_q(state);
        let supplies = format!("vdd vdd 0 {VDD}\nvss vss 0 0");
        let held = format!(
            "* held stage gate\n{models}{}\n{supplies}\nva a 0 {gate_level}\n{force}\nxdut q a vdd vss standin\n.control\ntran 0.1p {end:e} 0 0.5p\n{measures}\nquit\n.endc\n.end\n",
            netlist.text
        );
        let ramped = format!(
            "* ramped stage gate\n{models}{}\n{supplies}\nva a 0 {gate_level}\n{force}\n{}\nxdut q a vdd vss stage_q standin\n.control\ntran 0.1p {end:e} 0 0.5p\n{measures}\nquit\n.endc\n.end\n",
            split.text,
            gate_sources(&gates, &ramps, VDD).join("\n")
        );
        for (name, deck, expected) in [
            ("held", held, load + overlap),
            ("ramped", ramped, load + 2.0 * overlap),
        ] {
            for (measure, found) in
                capacitances(&ramps, &ngspice(&format!("{name}-{state}"), &deck))
            {
                assert!(
                    (found / expected - 1.0).abs() < 0.02,
                    "{name} {measure}: {found:e} F against {expected:e} F"
                );
            }
        }
    }
}
