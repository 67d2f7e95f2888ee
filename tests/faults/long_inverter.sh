#!/usr/bin/env bash
# Deliberate test bug: draws the Q output inverter of sg13g2_dfrbp_1 (XN16 and
# XP16) twice as long in the netlist that busarc characterises.
# signoff's faults check runs it in its own copy, before the refit; never run it in the project.
set -euo pipefail
netlist=build/netlists/sg13g2_dfrbp_1.sp
for device in XN16 XP16; do
  grep -Eq "^$device Q .* l=130\.00n " "$netlist" || { echo "$netlist: no $device on Q at l=130.00n"; exit 1; }
done
sed -i -E '/^X[NP]16 Q /s/ l=130\.00n / l=260.00n /' "$netlist"
grep -Ec '^X[NP]16 Q .* l=260\.00n ' "$netlist" | grep -qx 2
