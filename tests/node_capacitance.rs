use busarc::deck::{force_schedule, node_capacitance};
use std::process::Command;

// A forced node with a known resistor and capacitor to ground stands in for an
// output held by its driver; the two-ramp method must give back the capacitor.
#[test]
fn two_ramp_method_recovers_a_known_capacitor() {
    let (resistance, capacitance, vdd) = (3.0e3, 2.0e-15, 1.2);
    let (ramps, end) = force_schedule(&[("Q".to_string(), false)], 20e-12);
    let ramps: Vec<_> = ramps.into_iter().filter(|r| r.state == "reset").collect();
    let mut points = vec![format!("0 {}", if ramps[0].up { 0.0 } else { vdd })];
    let mut measures = Vec::new();
    for ramp in &ramps {
        let (from, to) = if ramp.up { (0.0, vdd) } else { (vdd, 0.0) };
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
    let deck = format!(
        "* two-ramp capacitance on a known RC\nvforce_q q 0 pwl({})\nr1 q 0 {resistance}\nc1 q 0 {capacitance}\n.control\ntran 0.1p {end:e} 0 0.5p\n{}\nquit\n.endc\n.end\n",
        points.join(" "),
        measures.join("\n")
    );
    let dir = std::env::temp_dir().join(format!("busarc-node-cap-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("deck.sp"), &deck).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&dir)
        .output()
        .expect("ngspice on PATH");
    let text = String::from_utf8_lossy(&output.stdout).into_owned()
        + &String::from_utf8_lossy(&output.stderr);
    let measures = busarc::ngspice::parse_output(&deck, &text).unwrap();
    for ramp in ramps.iter().filter(|r| !r.double) {
        let mut twin = ramp.clone();
        twin.double = true;
        let found = node_capacitance(
            ramp.up,
            measures[&ramp.measure()],
            measures[&twin.measure()],
            vdd,
        );
        assert!(
            (found / capacitance - 1.0).abs() < 0.01,
            "{}: {found:e} F",
            ramp.measure()
        );
    }
}
