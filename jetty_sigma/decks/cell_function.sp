* ${cell} function, one copy for each of ${count} input vectors, VDD = ${vdd} V
.lib ${library} ${section}
.temp ${temp}
.include ${netlist}

* copy k holds input vector k, the first input its most significant bit, with
* the inputs tied to vdd or ground and the output left unloaded
vsupply vdd 0 dc ${vdd}
${copies}

.control
op
${prints}
.endc
.end
