* {cell} CLK to outputs, slew {slew_ns} ns, load {load_pf} pF
* models {models} ngspice {ngspice}
.lib cornerMOSlv.lib {section}
.temp {temp}
.option trtol=0.1 reltol=1e-4

{netlist}

* SUPPLIES AND STIMULUS
vdd VDD 0 {vdd}
vss VSS 0 0
vrst RESET_B 0 pwl(0 0 {t_reset} 0 {t_reset_end} {vdd})
vd D 0 pwl(0 {vdd} {t_data} {vdd} {t_data_end} 0)
vclk CLK 0 pwl(0 0 {t_edge1} 0 {t_edge1_end} {vdd} {t_edge2} {vdd} {t_edge2_end} 0 {t_edge3} 0 {t_edge3_end} {vdd})

* ONE INSTANCE PER MEASURED OUTPUT
{instances}

.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax}

* rails before each measured edge
meas tran low_q_1 find v(Q) at={t_edge1}
meas tran high_qn_1 find v(Q_N) at={t_edge1}
meas tran high_q_3 find v(Q) at={t_edge3}
meas tran low_qn_3 find v(Q_N) at={t_edge3}

* D = 1 captured on the first rising edge
meas tran delay_q_rise trig v(CLK) val={v_in} rise=1 td={t_edge1} targ v(Q) val={v_out} rise=1 td={t_edge1}
meas tran slew_q_rise trig v(Q) val={v_low} rise=1 td={t_edge1} targ v(Q) val={v_high} rise=1 td={t_edge1}
meas tran delay_qn_fall trig v(CLK) val={v_in} rise=1 td={t_edge1} targ v(Q_N) val={v_out} fall=1 td={t_edge1}
meas tran slew_qn_fall trig v(Q_N) val={v_high} fall=1 td={t_edge1} targ v(Q_N) val={v_low} fall=1 td={t_edge1}

* D = 0 captured on the second rising edge
meas tran delay_q_fall trig v(CLK) val={v_in} rise=1 td={t_edge3} targ v(Q) val={v_out} fall=1 td={t_edge3}
meas tran slew_q_fall trig v(Q) val={v_high} fall=1 td={t_edge3} targ v(Q) val={v_low} fall=1 td={t_edge3}
meas tran delay_qn_rise trig v(CLK) val={v_in} rise=1 td={t_edge3} targ v(Q_N) val={v_out} rise=1 td={t_edge3}
meas tran slew_qn_rise trig v(Q_N) val={v_low} rise=1 td={t_edge3} targ v(Q_N) val={v_high} rise=1 td={t_edge3}
quit
.endc
.end
