* ----------------------------------------------------------------------------
* deck.sp  Deck of one cell, one load for many points
* ----------------------------------------------------------------------------
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-4 abstol=1e-15 vntol=1e-9 method=gear

${supplies}
${sources}
${instance}
${loads}

.control
set num_threads=1
${points}
quit
.endc
.end
