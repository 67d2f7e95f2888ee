# Wires

## Per-unit values

We give each routing layer a resistance and a capacitance per unit length at its minimum width and spacing, with the wire model of the PRACTICS paper, section 5, Cache design spaces in PRACTICS:

    Rw_unit = rho / (H * W)                    rho = RPSQ * H
    Cw_unit = 2 * K * eps0 * W * (1/T + A/S)   A = H / W

W is the wire width, H its thickness, S the spacing to its neighbours, T the dielectric gap to the plate under it and K the relative permittivity around it. We use eps0 = 8.8541878128e-12 F/m. Rw_unit reduces to RPSQ / W, and Cw_unit to 2 * K * eps0 * (W/T + H/S).

Every input comes from the kit's typical interconnect stack, the ITF at `libs.tech/parasitics/itf/sg13g2_typ.itf`, which lists the stack from the top down. The entries are taken as follows:

- W, S, H and RPSQ are the WMIN, SMIN, THICKNESS and RPSQ of the layer's own CONDUCTOR entry.
- K is the ER of the dielectric listed directly above the conductor, which is the one the conductor is embedded in.
- T is found from the ITF convention that a conductor sits in the dielectric listed directly above it, with its bottom on the top of the dielectric listed directly below it. The plate is the next routing conductor further down, and T is the sum of the dielectric thicknesses between the layer's bottom and the plate's bottom, less the plate's own thickness.
- Conductors with a LAYER_TYPE (GatPoly as GATE, Activ as DIFFUSION) are device layers and are passed over. With no routing conductor below, as under Metal1, the plate is the field surface at the top of Trench, the lowest dielectric, and T is the sum of the dielectrics above it.

The tables give the entries behind each value. A minus sign marks the plate's thickness, which is subtracted.

### Metal1

| Symbol | ITF entry | Value |
| --- | --- | --- |
| W | Metal1 WMIN | 0.16 um |
| H | Metal1 THICKNESS | 0.42 um |
| S | Metal1 SMIN | 0.18 um |
| RPSQ | Metal1 RPSQ | 0.110 ohm/sq |
| K | ox1 ER | 4.1 |
| T | dummyOx THICKNESS | 0.64 um |
| | nitride THICKNESS | 0.04 um |
| | fox THICKNESS | 0.40 um |
| | sum, down to the top of Trench | 1.08 um |
| Rw_unit | | 0.6875 ohm/um |
| Cw_unit | | 0.1802 fF/um |

The gap under Metal1 holds three dielectrics (ER 4.1, 6.5 and 3.95). Their series permittivity, Σt / Σ(t/ER), is 4.098 against the 4.1 of ox1 that we use for K. Taking it for K would lower Cw_unit by 0.04%.

### Metal2

| Symbol | ITF entry | Value |
| --- | --- | --- |
| W | Metal2 WMIN | 0.20 um |
| H | Metal2 THICKNESS | 0.49 um |
| S | Metal2 SMIN | 0.21 um |
| RPSQ | Metal2 RPSQ | 0.088 ohm/sq |
| K | ox2 ER | 4.1 |
| T | ox1 THICKNESS | 0.92 um |
| | Metal1 THICKNESS | −0.42 um |
| | sum | 0.50 um |
| Rw_unit | | 0.4400 ohm/um |
| Cw_unit | | 0.1985 fF/um |

### TopMetal1

| Symbol | ITF entry | Value |
| --- | --- | --- |
| W | TopMetal1 WMIN | 1.5 um |
| H | TopMetal1 THICKNESS | 2.0 um |
| S | TopMetal1 SMIN | 1.5 um |
| RPSQ | TopMetal1 RPSQ | 0.018 ohm/sq |
| K | oxTopMetal1 ER | 4.1 |
| T | ox5 THICKNESS | 1.34 um |
| | Metal5 THICKNESS | −0.49 um |
| | sum | 0.85 um |
| Rw_unit | | 0.01200 ohm/um |
| Cw_unit | | 0.2249 fF/um |

### Command

`busarc wires units` reads the ITF and prints one JSON object per layer, in SI units. The Rw_unit and Cw_unit above are its `r_per_m` and `c_per_m` (687500, 440000 and 12000 ohm/m, 1.8017e-10, 1.9845e-10 and 2.2493e-10 F/m) scaled to ohm/um and fF/um.

| Option | Default | Meaning |
| --- | --- | --- |
| `--itf` | `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf` | stack to read |
| `--layers` | `Metal1,Metal2,TopMetal1` | conductors to report |
| `--geometry` | none | one point W,H,S,T,K,RPSQ (um, um, um, um, -, ohm/sq) in place of the ITF |

| Field | Unit | Meaning |
| --- | --- | --- |
| `name` | | conductor |
| `W`, `H`, `S`, `T` | m | geometry as above |
| `K`, `RPSQ` | -, ohm/sq | |
| `r_per_m`, `c_per_m` | ohm/m, F/m | Rw_unit and Cw_unit |
| `k_entry` | | dielectric that gives K |
| `k_series` | - | series permittivity of the dielectrics in T |
| `plate` | | routing conductor, or the dielectric whose top is the field surface |
| `t_entries` | m | the entries summed into T, a conductor being subtracted |

With `--geometry` only the point, `r_per_m` and `c_per_m` are printed.

The reader refuses a line it cannot read with the file and line number. That covers an unknown keyword, an unclosed brace, a key without `=`, a key it does not know, a number that does not parse and a missing required key. Thicknesses, widths, spacings and RPSQ must be above zero and ER at least 1. A requested layer that is not in the file is refused by name, and so is a layer whose T comes out at zero or below.

### Checks

The sympy test (`make wire-units`, after the release build) checks the formulas as implemented. It proves that the two forms of Cw_unit above are equal and that Rw_unit reduces to RPSQ / W. It checks with `sympy.physics.units` that the results come out in ohm/m and F/m. It then compares the values that `busarc wires units` prints for the three layers, and one `--geometry` point, with sympy at the same geometry to 1e-9. Last, Metal2 is held to a hand calculation from the ITF numbers (0.088 / 0.2 = 0.44 ohm/um, and ER 4.1, W 0.2, H 0.49, S 0.21, T 0.92 − 0.42 for Cw_unit) to 0.1%.

### OpenROAD's values

OpenROAD's flow for this kit sets its own per-unit values in `$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl`, in kohm/um and pF/um. Only its Metal2 capacitance can be set beside ours. It gives 1.69121E-04 pF/um (0.169 fF/um) against our 0.1985 fF/um, so ours is 1.17 times higher. Our figure takes neighbours at minimum spacing on both sides and a plate above and below, which is the dense case.

The other entries are not comparable. Its resistances are a correlation fit to routed designs and differ from the ITF by 12.4 times on Metal1 (8.546 against 0.6875 ohm/um) and 5.8 times on Metal2 (2.535 against 0.44 ohm/um). Its Metal1 capacitance is a placeholder of 1e-10, and it has no TopMetal1 entry.
