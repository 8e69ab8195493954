* output mirror ratio error at the top of the span
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/mirror.sp

vdd vdd 0 {vdd}
xdut vdd g1 d1 g2 iout output_mirror
ip3 g1 0 2.34e-05
ip6 g2 0 1.2e-05
vd1 d1 0 1.4
viout iout 0 1.225

.control
op
let i4 = i(vd1)
let i6 = 1.2e-05
let i57 = i(viout)
let ratio_err_pct = 100 * (i57 / (i4 + i6) - 1)
print ratio_err_pct
.endc
.end
