* {cell} {pin} charge over swing, side state {state}
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES AND SIDE STATE
vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
vpin {pin} 0 pwl(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)

{instances}

.control
set num_threads=1
tran 1p {tstop} 0 {tmax}

* OWN TRANSITION
meas tran charge_rise integ i(vpin) from={t_rise} to={t_rise_end}
meas tran charge_fall integ i(vpin) from={t_fall} to={t_fall_end}

* WITH SETTLING
meas tran charge_rise_settled integ i(vpin) from={t_rise} to={t_fall}
meas tran charge_fall_settled integ i(vpin) from={t_fall} to={t_fall_settled}
quit
.endc
.end
