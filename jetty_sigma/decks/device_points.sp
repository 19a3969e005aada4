* ${device} operating points, W = ${width} um
${header}
${copies}

.control
set wr_singlescale
set wr_vecnames
op
wrdata points.txt ${vectors}
.endc
.end
