* ${device} pairs, ${pairs} at each of ${count} geometries, |VDS| = ${drain_magnitude} V
${header}

vd d 0 dc ${drain}
vg g 0 dc 0
${body}

.control
set wr_singlescale
set wr_vecnames
dc vg ${start} ${stop} ${step}
wrdata pairs.txt ${vectors}
.endc
.end
