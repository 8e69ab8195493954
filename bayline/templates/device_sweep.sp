* {{ device.model }} unit finger sweeps at one corner
.lib {{ library }} {{ corner }}
.temp {{ temp }}
{% set sign = -1 if device.polarity == "p" else 1 %}
{% set model = "@m.xdut.x1.m" ~ device.subcircuit %}

{{ cell }}
vg g 0 {{ sign * vgs }}
vd d 0 {{ sign * vds }}
xdut d g 0 0 unit

.control
set wr_singlescale
set wr_vecnames

* id against vgs in saturation and at small vds
alter vd dc = {{ sign * vds_saturation }}
dc vg 0 {{ sign * vgs_stop }} {{ sign * step }}
let vgs = abs(v(g))
let id = abs(i(vd))
wrdata saturation.txt vgs id
alter vd dc = {{ sign * vds_linear }}
dc vg 0 {{ sign * vgs_stop }} {{ sign * step }}
let vgs = abs(v(g))
let id = abs(i(vd))
wrdata linear.txt vgs id

* id against vds at the bias gate voltage
alter vg dc = {{ sign * vgs }}
dc vd 0 {{ sign * vds_stop }} {{ sign * step }}
let vds = abs(v(d))
let id = abs(i(vd))
wrdata output.txt vds id

* model figures at the bias point
alter vd dc = {{ sign * vds }}
op
let id = abs(i(vd))
let gm = {{ model }}[gm]
let gds = {{ model }}[gds]
let vth = abs({{ model }}[vth])
let vdsat = abs({{ model }}[vdsat])
print id gm gds vth vdsat
.endc
.end
