* {{ pair.name }} input offset
.lib {{ library }} {{ corner }}{{ "_mm" if mismatch else "" }}
.temp {{ temp }}
{% set p = pair.device.polarity == "p" %}
{% set rail = vdd if p else 0 %}
{% set far = 0 if p else vdd %}
{% set sign = 1 if p else -1 %}
{% set device = pair.device %}

vrail rail 0 {{ rail }}
itail {{ "rail tail" if p else "tail 0" }} {{ tail_current | number }}
vg1 g1 0 {{ (far + sign * common_mode) | number }}
vos g2 g1 0
{% for terminal in (pair.first, pair.second) %}
vd_{{ terminal.name }} d_{{ terminal.name }} 0 {{ (far + sign * drain) | number }}
{% endfor %}
{% for finger in fingers if finger.letter != "D" %}
x{{ finger.name }} d_{{ pair.terminals[finger.letter].name }} {{ "g1" if finger.letter == "A" else "g2" }} tail rail {{ device.subcircuit }} w={{ device.w | number }} l={{ device.l | number }}
{% endfor %}

.control
* the drain currents are smooth across one step, so linear interpolation at the crossing is good to well under a microvolt
dc vos {{ -sweep | number }} {{ sweep | number }} {{ step | number }}
let balance = i(vd_{{ pair.first.name }}) - i(vd_{{ pair.second.name }})
* without find, meas returns the swept vos at the crossing, which is v(g2) - v(g1)
meas dc offset_v when balance=0
.endc
.end
