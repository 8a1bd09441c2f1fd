* ----------------------------------------------------------------------------
* level1.sp  Square-law circuit on ngspice's level 1 MOS model
* ----------------------------------------------------------------------------
* The models carry no body effect, no channel-length modulation and no
* device charge, and TEMP equals TNOM, so KP and VTO are not scaled.
.include "${netlist}"
.temp 27
.option tnom=27 reltol=1e-4 abstol=1e-15 vntol=1e-9 method=gear
${sources}
.ic ${initial}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${max_step} uic
${measures}
echo "tc 0 crossing ${values}"
wrdata ${waves} ${vectors}
echo "tc 0 done"
quit
.endc
.end
