* {{ array.name }} finger currents at one bias point
.lib {{ library }} {{ corner }}{{ "_mm" if mismatch else "" }}
.temp {{ temp }}
{% set p = array.device.polarity == "p" %}
{% set rail = vdd if p else 0 %}
{% set sign = -1 if p else 1 %}

vrail rail 0 {{ rail }}
vg g 0 {{ rail + sign * vgs }}
{% for letter, terminal in array.terminals.items() %}
vd_{{ terminal.name }} d_{{ terminal.name }} 0 {{ rail + sign * vds }}
{% endfor %}
{% for finger in fingers if finger.letter != "D" %}
x{{ finger.name }} d_{{ array.terminals[finger.letter].name }} g rail rail {{ array.device.subcircuit }} w={{ array.device.w | number }} l={{ array.device.l | number }}
{% endfor %}

.control
op
{% for letter, terminal in array.terminals.items() %}
let i_{{ terminal.name | lower }} = abs(i(vd_{{ terminal.name }})) / {{ array.fingers_of(letter) }}
print i_{{ terminal.name | lower }}
{% endfor %}
.endc
.end
