* ----------------------------------------------------------------------------
* dfrbp_d_small_signal.sp  Small-signal capacitance of D over its bias
* ----------------------------------------------------------------------------
* CLK low opens the master and RESET_B high releases the reset, as in the
* project's transient capacitance point of D. The source's current is
* negative while it charges the pin, so its sign is turned.
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-4 abstol=1e-15 vntol=1e-9

vvdd     vdd     0 ${vdd}
vvss     vss     0 0
vclk     clk     0 0
vreset_b reset_b 0 ${vdd}
vd       d       0 dc 0 ac ${swing}
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq       q       0 ${load}
cq_n     q_n     0 ${load}

.control
set num_threads=1
foreach bias ${biases}
  alter @vd[dc] = $$bias
  ac lin 1 ${frequency} ${frequency}
  let farads = -imag(i(vd)) / (2 * pi * ${frequency} * ${swing})
  echo "ac bias=$$bias farads=$$&farads"
  destroy all
end
quit
.endc
.end
