* ----------------------------------------------------------------------------
* table.sp  Drain current of one transistor over its bias grid
* ----------------------------------------------------------------------------
${title}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-4 abstol=1e-15 vntol=1e-9

vvdd vdd 0 ${vdd}
vvss vss 0 0
vd d 0 0
vg g 0 0
vs s 0 0
${instance}

.control
set num_threads=1
* The first source of dc runs fastest, so each run of ${points} values of id
* holds the drain sweep at one gate voltage and prints as one result line.
${sources}
quit
.endc
.end
