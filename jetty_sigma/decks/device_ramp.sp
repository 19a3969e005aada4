* ${device} gate ramps at 1 V/us, L = ${length} um, |VSB| = ${vsb} V
.lib ${library} ${section}
.temp ${temp}

* one rising and one falling copy for each drain voltage; the ramps pass every
* grid point of |VGS| on a breakpoint
vb b 0 dc ${bulk}
vup up 0 pwl(${rising})
vdown down 0 pwl(${falling})
${copies}

.control
tran ${maximum_step} ${stop_time} 0 ${maximum_step}
wrdata ramp.txt ${vectors}
.endc
.end
