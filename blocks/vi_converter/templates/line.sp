* converter line sensitivity, VDD at both ends of its range and VIN at the bottom, middle and top of the span
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/line.sp

vdd vdd 0 {vdd}
vin vin 0 {{ bottom }}
ibias ibias 0 {{ ibias }}
viout iout 0 {{ middle }}
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
dc vin {{ bottom }} {{ top }} {{ half }} vdd {{ supplies[0] | number }} {{ supplies[1] | number }} {{ (supplies[1] - supplies[0]) | number }}
let vin_v = v(vin)
let vdd_v = v(vdd)
let iout = i(viout)
wrdata line.data vin_v vdd_v iout
.endc
.end
