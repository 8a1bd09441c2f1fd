* ----------------------------------------------------------------------------
* dfrbp_clock_to_q.sp  Clock-to-Q of Q by plain measures
* ----------------------------------------------------------------------------
* One run, no alter. The first clock rise captures a 1 and the second a 0.
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-4 abstol=1e-15 vntol=1e-9 method=gear

vvdd     vdd     0 ${vdd}
vvss     vss     0 0
vclk     clk     0 pwl(${clk})
vd       d       0 pwl(${d})
vreset_b reset_b 0 pwl(${reset_b})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq       q       0 ${load}
cq_n     q_n     0 ${load}

.tran 1p ${stop} 0 5p
.measure tran q_rise trig v(clk) val=${half} rise=1 targ v(q) val=${half} rise=1
.measure tran q_fall trig v(clk) val=${half} rise=2 targ v(q) val=${half} fall=1

.control
set num_threads=1
run
quit
.endc
.end
