* pole of the output mirror's shared gate node G1 at the least I1 of the chosen point
* rendered by blocks/vi_converter/build.py from blocks/vi_converter/templates/mirror_pole.sp

vdd vdd 0 {vdd}
xdut vdd g1 d1 g2 iout output_mirror
ip3 g1 0 dc 1.5875e-05 ac 1
ip6 g2 0 2.7e-06
vd1 d1 0 1.05
viout iout 0 1.225

.control
ac dec 100 1e4 1e9
let impedance = abs(v(g1))
let corner_impedance = impedance[0] / sqrt(2)
meas ac pole_hz when impedance=$&corner_impedance
let g1_pole_mhz = pole_hz / 1e6
print g1_pole_mhz
.endc
.end
