* ${cell} ${state}, nominal probe of ${count} points
.lib ${library} ${section}
.include ${netlist}
.temp ${temp}

vdd vdd 0 dc ${vdd}
vss vss 0 dc 0

* one copy for each point, each with its own input edge and load
${copies}

.control
tran ${step} ${stop} 0 ${maximum}
${measures}
.endc
.end
