* VBIAS of the generator cell at the corner's supply
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/vbias.sp

vdd vdd 0 {vdd}
ibias bias 0 {{ ibias }}
xdut vdd 0 bias vbias vbias_generator

.control
op
let vbias_v = v(vbias)
let idd_ua = -1e6 * i(vdd)
print vbias_v idd_ua
.endc
.end
