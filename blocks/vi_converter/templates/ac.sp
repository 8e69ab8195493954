* converter transconductance Iout/VIN at the bottom, middle and top of the span
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/ac.sp

vdd vdd 0 {vdd}
vin vin 0 dc {{ middle }} ac 1
ibias ibias 0 {{ ibias }}
viout iout 0 {{ middle }}
xdut vdd 0 vin ibias iout vi_converter

.control
set wr_singlescale
set wr_vecnames
{% for label, value in points.items() %}

alter vin dc = {{ value }}
ac dec {{ sweep.points }} {{ sweep.start | number }} {{ sweep.stop | number }}
let h_real = real(i(viout))
let h_imag = imag(i(viout))
wrdata ac_{{ label }}.data h_real h_imag
{% endfor %}
.endc
.end
