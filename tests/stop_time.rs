use busarc::cell::CellTable;
use busarc::deck::{self, Setting, Template};
use busarc::flow;
use busarc::kit::{kit_corner, Kit, KIT_NAME};
use busarc::liberty;
use busarc::result::Edge;
use std::path::Path;

// A deck of sg13g2_dfrbp_1 at tt whose stop is cut just after the last edge's
// outputs have passed their far slew threshold still prints every measure,
// and the stop check must refuse it. The same deck with its own stop passes.
#[test]
fn deck_cut_short_is_refused() {
    let kit = Kit::from_env(KIT_NAME).unwrap();
    let corner = kit_corner("tt").unwrap();
    let header = liberty::read_kit(&kit.liberty("tt").unwrap())
        .unwrap()
        .header()
        .unwrap();
    let thresholds = flow::thresholds(&header).unwrap();
    let netlist = kit.subckt("sg13g2_dfrbp_1").unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let table = CellTable::load(&root.join("cells/sg13g2.toml")).unwrap();
    let cell = table.get("sg13g2_dfrbp_1").unwrap();
    let family = &cell.family[0];
    let template = Template::load(root, &family.deck).unwrap();
    let setting = Setting {
        corner: &corner,
        netlist: &netlist,
        models: "test",
        ngspice: "test",
        thresholds: &thresholds,
    };
    let (slew, load) = (75e-12, 5e-15);
    let full = deck::timing_deck(
        &template.text,
        cell,
        0,
        &family.side[0],
        &setting,
        slew,
        load,
    )
    .unwrap();

    let folder = std::env::temp_dir().join(format!("busarc-stop-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit")).unwrap();

    // NORMAL STOP
    let run = busarc::ngspice::run(&folder, &full, "full").unwrap();
    let values = flow::edge_values(&run.measures, cell, family, corner.vdd).unwrap();

    // CUT SHORT
    // One 20-80 transition after its 50% point an output is still some 10% of
    // VDD away from its rail, while its slew measure has already ended.
    let ramp = thresholds.ramp(slew);
    let plan = deck::plan(cell, family, ramp, load);
    let last = plan.edges.last().unwrap();
    let trigger = last.time + ramp * thresholds.input_pct / 100.0;
    let mut cut: f64 = 0.0;
    for (output, (_, high)) in family.outputs.iter().zip(deck::stop_measures(cell, family)) {
        let (delay, transition) = values[&(output.clone(), Edge::from_rising(high))];
        cut = cut.max(trigger + delay + transition);
    }
    assert!(cut < plan.stop, "cut {cut:e} s, stop {:e} s", plan.stop);
    let (stop, read) = (
        deck::seconds(plan.stop),
        deck::seconds(plan.stop - deck::STOP_READ),
    );
    assert_eq!(full.matches(&stop).count(), 1, "{full}");
    assert_eq!(full.matches(&read).count(), family.outputs.len(), "{full}");
    let short = full
        .replace(&stop, &deck::seconds(cut))
        .replace(&read, &deck::seconds(cut - deck::STOP_READ));
    let run = busarc::ngspice::run(&folder, &short, "short").unwrap();
    let error = flow::edge_values(&run.measures, cell, family, corner.vdd)
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("_stop =") && error.contains("stop time"),
        "{error}"
    );
    let _ = std::fs::remove_dir_all(&folder);
}
