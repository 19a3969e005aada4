* ${title}
.lib ${library} ${section}
${includes}
.temp ${temp}

vdd vdd 0 dc ${vdd}

${copies}

.control
tran ${step} ${stop} 0 ${step}
${measures}
.endc
.end
