import json
import subprocess
import sys
from pathlib import Path

import sympy as sp
from sympy.physics import units

BUSARC = Path(__file__).resolve().parent.parent / "target" / "release" / "busarc"
LAYERS = ["Metal1", "Metal2", "TopMetal1"]
EPS0 = sp.Float("8.8541878128e-12", 30)  # F/m, as in the Rust code

failures = 0


def report(name, passed, detail):
    global failures
    print(f"{'ok  ' if passed else 'FAIL'} {name}: {detail}")
    if not passed:
        failures += 1


def relative(value, expected):
    return abs((value - expected) / expected)


# FORMULAS AS IMPLEMENTED
def resistance_per_metre(rpsq, thickness, width):
    resistivity = rpsq * thickness
    return resistivity / (thickness * width)


def capacitance_per_metre(permittivity, width, thickness, spacing, gap, eps0):
    aspect = thickness / width
    return 2 * permittivity * eps0 * width * (1 / gap + aspect / spacing)


W, H, S, T, K, RPSQ, E0 = sp.symbols("W H S T K RPSQ epsilon_0", positive=True)
R_EXPR = resistance_per_metre(RPSQ, H, W)
C_EXPR = capacitance_per_metre(K, W, H, S, T, E0)


def evaluate(point):
    values = {symbol: sp.Rational(point[key]) for symbol, key in
              [(W, "W"), (H, "H"), (S, "S"), (T, "T"), (K, "K"), (RPSQ, "RPSQ")]}
    values[E0] = EPS0
    return float(R_EXPR.subs(values).evalf(30)), float(C_EXPR.subs(values).evalf(30))


# SYMBOLIC CHECKS
difference = sp.simplify(C_EXPR - 2 * K * E0 * (W / T + H / S))
report("C form", difference == 0, f"2*K*eps0*W*(1/T + A/S) with A = H/W less 2*K*eps0*(W/T + H/S) is {difference}")

difference = sp.simplify(R_EXPR - RPSQ / W)
report("R form", difference == 0, f"rho/(H*W) with rho = RPSQ*H less RPSQ/W is {difference}")

# UNITS
lengths = {W: W * units.meter, H: H * units.meter, S: S * units.meter, T: T * units.meter}
for name, expression, target, label in [
    ("R unit", R_EXPR.subs({RPSQ: RPSQ * units.ohm, **lengths}), units.ohm / units.meter, "ohm/m"),
    ("C unit", C_EXPR.subs({E0: units.vacuum_permittivity, **lengths}), units.farad / units.meter, "F/m"),
]:
    converted = units.convert_to(sp.expand(expression), target)
    left = sp.simplify(converted / target).atoms(units.Quantity)
    report(name, not left, f"in {label}" if not left else f"units {left} remain after {label}")

sympy_eps0 = units.convert_to(units.vacuum_permittivity, units.farad / units.meter) / (units.farad / units.meter)
error = relative(EPS0, sp.N(sympy_eps0, 30))
report("eps0", error < 1e-9, f"{float(EPS0):.10e} F/m against sympy's {float(sympy_eps0):.10e} F/m, {float(error):.1e} apart")


# RUST VALUES
def busarc(*words):
    if not BUSARC.is_file():
        report("binary", False, f"{BUSARC} is missing, run cargo build --release first")
        sys.exit(1)
    run = subprocess.run([str(BUSARC), "wires", "units", *words], capture_output=True, text=True)
    if run.returncode != 0:
        first = (run.stderr.strip().splitlines() or ["no message"])[0]
        report("busarc", False, f"busarc wires units {' '.join(words)} exited {run.returncode}: {first}")
        sys.exit(1)
    try:
        return [json.loads(line) for line in run.stdout.splitlines() if line.strip()]
    except json.JSONDecodeError as problem:
        report("busarc", False, f"output is not JSON lines: {problem}")
        sys.exit(1)


layers = {layer["name"]: layer for layer in busarc("--layers", ",".join(LAYERS))}
report("read", list(layers) == LAYERS, f"busarc wires units gave {list(layers)}")
if list(layers) != LAYERS:
    sys.exit(1)

for name in LAYERS:
    layer = layers[name]
    resistance, capacitance = evaluate(layer)
    errors = relative(layer["r_per_m"], resistance), relative(layer["c_per_m"], capacitance)
    report(
        name,
        max(errors) < 1e-9,
        f"Rust {layer['r_per_m'] * 1e-6:.6f} ohm/um, {layer['c_per_m'] * 1e9:.6f} fF/um, "
        f"sympy {resistance * 1e-6:.6f} ohm/um, {capacitance * 1e9:.6f} fF/um, "
        f"{errors[0]:.1e} and {errors[1]:.1e} apart",
    )

[point] = busarc("--geometry", "0.35,0.6,0.4,0.7,3.9,0.05")
resistance, capacitance = evaluate(point)
errors = relative(point["r_per_m"], resistance), relative(point["c_per_m"], capacitance)
report("--geometry", max(errors) < 1e-9, f"W 0.35, H 0.6, S 0.4, T 0.7, K 3.9, RPSQ 0.05, {errors[0]:.1e} and {errors[1]:.1e} apart")

# METAL2 FROM THE ITF NUMBERS
metal2_r = 0.088 / 0.2  # ohm/um
error = relative(layers["Metal2"]["r_per_m"] * 1e-6, metal2_r)
report("Metal2 R", error < 1e-3, f"{layers['Metal2']['r_per_m'] * 1e-6:.4f} ohm/um against 0.088/0.2 = {metal2_r:.4f}, {error:.1e} apart")

metal2_c = 2 * 4.1 * 8.8541878128e-12 * (0.2 / (0.92 - 0.42) + 0.49 / 0.21) * 1e9  # fF/um
error = relative(layers["Metal2"]["c_per_m"] * 1e9, metal2_c)
report("Metal2 C", error < 1e-3, f"{layers['Metal2']['c_per_m'] * 1e9:.4f} fF/um against {metal2_c:.4f} from the ITF numbers, {error:.1e} apart")

if failures:
    print(f"{failures} checks failed")
    sys.exit(1)
