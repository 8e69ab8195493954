* converter linearity, a triangle over the input span at {{ frequency }}
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/linearity.sp

vdd vdd 0 {vdd}
vin vin 0 pwl(0 {{ bottom }} {{ half_period }} {{ top }} {{ period }} {{ bottom }}) r=0
ibias ibias 0 {{ ibias }}
viout iout 0 {{ middle }}
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
let vin_v = v(vin)
let iout = i(viout)
wrdata linearity.data vin_v iout
.endc
.end
