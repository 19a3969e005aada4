* ${device} signatures of delvto, factuo, w and l, W = ${width} um, L = ${length} um, ng = ${fingers}
.lib ${library} ${section}
.temp ${temp}

* copy 0 is nominal; each other copy has one parameter of its PSP instance moved by alter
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
