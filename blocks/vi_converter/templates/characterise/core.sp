* converter core with N1's drain forced to VIN
.lib {{ library }} {{ corner }}
.temp {{ temp }}

{{ core }}
vin vin 0 {{ span[0] }}
vbias vbias 0 {{ vbias }}
vd2 d2 0 {{ drain }}

* an ideal loop: N1's drain follows VIN exactly
e1 d1 0 vin 0 1
vsense d1 n1 0
xcore {{ nodes | join(" ") }} {{ name }}

.control
set wr_singlescale
set wr_vecnames
dc vin {{ span[0] }} {{ span[1] }} {{ step }}
let vin = v(vin)
let i1 = i(vsense)
let i2 = -i(vd2)
let iout = i1 + i2
wrdata core.txt vin i1 i2 iout
.endc
.end
