* {{ device.model }} unit finger at one bias point
.lib {{ library }} {{ corner }}
.temp {{ temp }}
{% set sign = -1 if device.polarity == "p" else 1 %}

{{ cell }}
vg g 0 {{ sign * vgs }}
vd d 0 {{ sign * vds }}
xdut d g 0 0 unit

.control
op
let id = abs(i(vd))
let gm = @m.xdut.x1.m{{ device.subcircuit }}[gm]
let gds = @m.xdut.x1.m{{ device.subcircuit }}[gds]
let vth = abs(@m.xdut.x1.m{{ device.subcircuit }}[vth])
let vdsat = abs(@m.xdut.x1.m{{ device.subcircuit }}[vdsat])
let gm_id = gm / id
print id gm gds vth vdsat gm_id
.endc
.end
