* {cell} {related} to outputs, slew {slew_ns} ns, load {load_pf} pF, side state {state}
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES AND STIMULUS
vdd VDD 0 {vdd}
vss VSS 0 0
vin {related} 0 pwl(0 0 {t_edge1} 0 {t_edge1_end} {vdd} {t_edge2} {vdd} {t_edge2_end} 0)
{side_sources}

* ONE INSTANCE PER MEASURED OUTPUT
{instances}

.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax}

{measures}
quit
.endc
.end
