* ${device} signatures of delvto, factuo, w and l, W = ${width} um, L = ${length} um, ng = ${fingers}
.lib ${library} ${section}
.temp ${temp}

* copies 2k and 2k + 1 have parameter k of their PSP instance moved up and down by alter
vd d 0 dc ${drain}
vg g 0 dc 0
${copies}

.control
set wr_singlescale
set wr_vecnames
${alters}
dc vg ${start} ${stop} ${step}
wrdata signature.txt ${vectors}
.endc
.end
