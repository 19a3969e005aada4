* ${cell} ${state}, slew ${slew} ns, load ${load} pF, ${count} copies, input ${edges}, ${runs_count} runs
.lib ${library} ${section}
.include ${netlist}
.temp ${temp}

vdd vdd 0 dc ${vdd}
vss vss 0 dc 0
${sources}

* copies with a series source at the gate of one transistor
${variants}

${copies}

.control
set wr_singlescale
set wr_vecnames
${alters}
${runs}
.endc
.end
