* {cell} {pin} small-signal capacitance at {v_mid} V, side state {state}
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}

{netlist}

* SUPPLIES AND SIDE STATE
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
vpin {pin} 0 dc {v_mid} ac 1

{instances}

.control
set num_threads=1
ac lin 3 {f_start} {f_stop}
meas ac current_imag find vi(vpin#branch) at={frequency}
quit
.endc
.end
