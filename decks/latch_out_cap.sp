* {cell} output node charge over swing
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* STATE: a zero latched at the start, then a one
vdata {data} 0 pwl(0 0 {t_set} 0 {t_set_end} {vdd})
venable {enable} 0 pwl(0 {active} {t_open_end} {active} {t_open_end_ramp} {idle} {t_clock} {idle} {t_clock_end} {active} {t_clock_off} {active} {t_clock_off_end} {idle})
{side_sources}

* FORCED OUTPUTS
{forces}

{instances}

.control
set num_threads=1
tran 1p {tstop} 0 {tmax}
{measures}
quit
.endc
.end
