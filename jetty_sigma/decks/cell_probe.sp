* ${cell} ${state}, nominal probe of ${count} points
.lib ${library} ${section}
.include ${netlist}
.temp ${temp}

vdd vdd 0 dc ${vdd}
vss vss 0 dc 0

* one copy on each input edge, its sources and load altered for each point
${copies}

.control
${runs}
.endc
.end
