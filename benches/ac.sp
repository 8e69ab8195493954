* converter transconductance Iout/VIN at the bottom, middle and top of the span
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/ac.sp

vdd vdd 0 {vdd}
vin vin 0 dc 1.225 ac 1
ibias ibias 0 1e-05
viout iout 0 1.225
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames

alter vin dc = 1.05
ac dec 50 1000 1e+09
let h_real = real(i(viout))
let h_imag = imag(i(viout))
wrdata ac_bottom.data h_real h_imag

alter vin dc = 1.225
ac dec 50 1000 1e+09
let h_real = real(i(viout))
let h_imag = imag(i(viout))
wrdata ac_middle.data h_real h_imag

alter vin dc = 1.4
ac dec 50 1000 1e+09
let h_real = real(i(viout))
let h_imag = imag(i(viout))
wrdata ac_top.data h_real h_imag
.endc
.end
