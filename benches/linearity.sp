* converter linearity, a triangle over the input span at 1 MHz
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/linearity.sp

vdd vdd 0 {vdd}
vin vin 0 pwl(0 1.05 5e-07 1.4 1e-06 1.05) r=0
ibias ibias 0 1e-05
viout iout 0 1.225
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
tran 1e-09 3e-06 0 1e-09
let vin_v = v(vin)
let iout = i(viout)
wrdata linearity.data vin_v iout
.endc
.end
