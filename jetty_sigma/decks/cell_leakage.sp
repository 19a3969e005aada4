* ${cell} leakage, one copy for each of ${count} input vectors, VDD = ${vdd} V
.lib ${library} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

* Copy k holds input vector k, the first input its most significant bit, and draws
* on vcell_k alone. Its inputs are tied to vdd and vss and its output is left open.
vdd vdd 0 dc ${vdd}
vss vss 0 dc 0
${supplies}

${copies}

.control
set wr_singlescale
set wr_vecnames
op
wrdata ${table} ${vectors}
.endc
.end
