* {cell} {output} output stage current, stage gate at {gate_level} V, {output} swept
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}

{netlist}

* SUPPLIES AND HELD INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
{held}
vstage {port} 0 {gate_level}
vforce {output} 0 0

{instance}

.control
set num_threads=1
dc vforce {v_start} {v_stop} {v_step}
{measures}
quit
.endc
.end
