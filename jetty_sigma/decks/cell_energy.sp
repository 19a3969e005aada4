* ${cell} ${state} energy, input ${edge}, ${runs_count} runs from slew ${slew} ns and load ${load} pF
.lib ${library} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

* The measured copy draws on vcell alone. The side inputs are tied to vdd and vss,
* so that their gate currents stay out of the copy's supply charge.
vdd vdd 0 dc ${vdd}
vss vss 0 dc 0
vcell cell_vdd 0 dc ${vdd}
${source}

x0 ${nets} ${cell}
cload y_0 0 ${load_value}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
