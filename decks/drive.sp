* {cell} {output} drive current, {clear} at {clear_level} V, {output} forced
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}

{netlist}

* SUPPLIES AND HELD STATE
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
vforce {output} 0 0

{instance}

.control
set num_threads=1
dc vforce 0 {vdd} {v_step}
meas dc {rail_measure} find i(vforce) at={v_rail}
meas dc {half_measure} find i(vforce) at={v_half}
quit
.endc
.end
