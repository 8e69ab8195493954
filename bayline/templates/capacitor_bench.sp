* {{ cap.name }} capacitance at {{ bias | number }} V from top to bottom plate
.lib {{ library }} {{ section }}
.temp {{ temp }}

{{ cell }}
vtop top 0 dc {{ bias | number }} ac {{ drive | number }}
vbottom bottom 0 dc 0
xdut top bottom {{ cap.name }}

.control
op
let bias_v = v(top) - v(bottom)
print bias_v

* the current into the bottom plate leads the drive by 90 degrees
ac lin 1 {{ frequency | number }} {{ frequency | number }}
let c_f = imag(i(vbottom)) / (2 * pi * {{ frequency | number }} * {{ drive | number }})
let c_per_um2 = c_f / {{ cap.plate_area_um2 }}
print c_f c_per_um2
.endc
.end
