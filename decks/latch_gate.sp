* {cell} {related} to outputs, slew {slew_ns} ns, load {load_pf} pF, side state {state}
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES AND STIMULUS
vdd VDD 0 {vdd}
vss VSS 0 0
vdata {data} 0 pwl(0 0 {t_data_up} 0 {t_data_up_end} {vdd} {t_data} {vdd} {t_data_end} 0)
venable {related} 0 pwl(0 {active} {t_close} {active} {t_close_end} {idle} {t_edge1} {idle} {t_edge1_end} {active} {t_edge2} {active} {t_edge2_end} {idle} {t_edge3} {idle} {t_edge3_end} {active})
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
