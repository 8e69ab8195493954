* converter supply current, VIN swept over the input span
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/supply.sp

vdd vdd 0 {vdd}
vin vin 0 1.05
ibias ibias 0 1e-05
viout iout 0 1.225
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
dc vin 1.05 1.4 0.005
let vin_v = v(vin)
let idd = -i(vdd)
wrdata supply.data vin_v idd
.endc
.end
