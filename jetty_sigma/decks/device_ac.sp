* ${device} ac at 1 MHz, L = ${length} um, |VSB| = ${vsb} V
.lib ${library} ${section}
.temp ${temp}

* one copy for each gate voltage, each with its own ac gate source and drain ammeter;
* the loop steps the shared drain
vd d 0 dc 0
vb b 0 dc ${bulk}
${copies}

.control
set appendwrite
let step = 0
while step < ${points}
  let vds = step * ${step}
  alter vd dc = vds
  ac lin 1 1meg 1meg
  wrdata ac.txt ${vectors}
  destroy
  let step = step + 1
end
.endc
.end
