* ${cell} ${state}, slew ${slew} ns, load ${load} pF, ${count} copies
.lib ${library} ${section}
.include ${netlist}
.temp ${temp}

vdd vdd 0 dc ${vdd}
vss vss 0 dc 0
vin in 0 pwl(${pwl})

* copies with a series source at the gate of one transistor
${variants}

${copies}

.control
set wr_singlescale
set wr_vecnames
${alters}
tran ${step} ${stop} 0 ${maximum}
wrdata waves.txt ${vectors}
.endc
.end
