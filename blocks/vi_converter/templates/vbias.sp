* VBIAS of the generator cell at the corner's supply
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/vbias.sp

vdd vdd 0 {vdd}
ibias bias 0 {{ ibias }}
vtail tail 0 0
xdut vdd 0 bias tail vbias vbias_generator

.control
op
let vbias_v = v(vbias)
let idd_ua = -1e6 * i(vdd)
let tail_ua = 1e6 * i(vtail)
print vbias_v idd_ua tail_ua
.endc
.end
