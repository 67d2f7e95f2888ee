* {cell} output node charge over swing
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* STATE: held in reset, then a one clocked in
vrst RESET_B 0 pwl(0 0 {t_set} 0 {t_set_end} {vdd})
vd D 0 {vdd}
vclk CLK 0 pwl(0 0 {t_clock} 0 {t_clock_end} {vdd})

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
