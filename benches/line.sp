* converter line sensitivity, VDD at both ends of its range and VIN at the bottom, middle and top of the span
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/line.sp

vdd vdd 0 {vdd}
vin vin 0 1.05
ibias ibias 0 1e-05
viout iout 0 1.225
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
dc vin 1.05 1.4 0.175 vdd 3 3.6 0.6
let vin_v = v(vin)
let vdd_v = v(vdd)
let iout = i(viout)
wrdata line.data vin_v vdd_v iout
.endc
.end
