* {{ mirror.name }} copy currents
.lib {{ library }} {{ corner }}{{ "_mm" if mismatch else "" }}
.temp {{ temp }}
{% set p = mirror.device.polarity == "p" %}

vrail rail 0 {{ vdd if p else 0 }}
{% for group in mirror.groups %}
{% set diode = group[0] %}
iin_{{ diode.name }} {{ "g_" ~ diode.name ~ " 0" if p else "0 g_" ~ diode.name }} {{ currents[diode.name] }}
{% for branch in group[1:] %}
vd_{{ branch.name }} d_{{ branch.name }} 0 {{ drains[branch.name] }}
{% endfor %}
{% endfor %}
{% for finger in fingers if finger.letter != "D" %}
{% set branch = branches[finger.letter] %}
{% set diode = diodes[finger.letter] %}
x{{ finger.name }} {{ "g_" ~ diode.name if branch.name == diode.name else "d_" ~ branch.name }} g_{{ diode.name }} rail rail {{ mirror.device.subcircuit }} w={{ mirror.device.w | number }} l={{ mirror.device.l | number }}
{% endfor %}

.control
op
{% for group in mirror.groups %}
let i_{{ group[0].name | lower }} = {{ currents[group[0].name] }}
print i_{{ group[0].name | lower }}
{% for branch in group[1:] %}
let i_{{ branch.name | lower }} = abs(i(vd_{{ branch.name }}))
print i_{{ branch.name | lower }}
{% endfor %}
{% endfor %}
{% for letter, branch in branches.items() %}
{% set first = fingers | selectattr("letter", "equalto", letter) | first %}
let gm_id_{{ branch.name | lower }} = @m.x{{ first.name }}.m{{ mirror.device.subcircuit }}[gm] / abs(@m.x{{ first.name }}.m{{ mirror.device.subcircuit }}[id])
print gm_id_{{ branch.name | lower }}
{% endfor %}
.endc
.end
