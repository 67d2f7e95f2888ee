* {cell} output node charge over swing
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* STATE: clock low with the gate enabled, then clock high
vclk {clock} 0 pwl(0 0 {t_clock} 0 {t_clock_end} {vdd})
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
