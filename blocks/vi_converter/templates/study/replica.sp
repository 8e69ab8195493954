* N1 replica held at {{ top | number }} V, VBIAS swept, {{ corner.name }}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

{{ core }}
vin vin 0 {{ top | number }}
vd1 d1 0 {{ top | number }}
vd2 d2 0 {{ drain | number }}
vbias vbias 0 {{ low | number }}
xcore {{ nodes | join(" ") }} {{ name }}

.control
set wr_singlescale
set wr_vecnames
dc vbias {{ low | number }} {{ high | number }} {{ step | number }}
let vbias_v = v(vbias)
let i1 = -i(vd1)
let i2 = -i(vd2)
wrdata replica.data vbias_v i1 i2
.endc
.end
