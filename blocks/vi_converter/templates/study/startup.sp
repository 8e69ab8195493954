* converter start-up from a supply ramp, {{ corner.name }} at {{ vin | number }} V
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

{{ netlist }}
* the dc value sets the operating point, the ramp the transient
vdd vdd 0 dc {{ corner.vdd | number }} pwl 0 0 {{ ramp | number }} {{ corner.vdd | number }}
vin vin 0 {{ vin | number }}
ibias ibias 0 {{ ibias | number }}
viout iout 0 {{ iout_v | number }}
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
op
let iout_op = i(viout)
let vbias_op = v(xdut.vbias)
let d1_op = v(xdut.d1)
let g1_op = v(xdut.g1)
print iout_op vbias_op d1_op g1_op

tran {{ step | number }} {{ stop | number }}
let vdd_v = v(vdd)
let iout = i(viout)
let vbias_v = v(xdut.vbias)
let d1_v = v(xdut.d1)
let g1_v = v(xdut.g1)
wrdata ramp.data vdd_v iout vbias_v d1_v g1_v
.endc
.end
