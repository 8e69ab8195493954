* vbias generator at {{ corner.name }}{{ " with a supply ramp" if ramp else "" }}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

{{ bias.text }}
{{ diode.text }}
{% if ramp %}
vdd vdd 0 pwl 0 0 {{ ramp | number }} {{ vdd | number }}
{% else %}
vdd vdd 0 {{ vdd | number }}
{% endif %}
ibias bias 0 {{ ibias | number }}
xbias {{ bias.nodes | join(" ") }} {{ bias.name }}
vfeed vbias_feed vbias 0
xdiode {{ diode.nodes | join(" ") }} {{ diode.name }}

.control
{% if ramp %}
tran {{ step | number }} {{ stop | number }}
set wr_singlescale
set wr_vecnames
let vdd_v = v(vdd)
let vbias_v = v(vbias)
wrdata ramp.data vdd_v vbias_v
{% else %}
op
let vbias_v = v(vbias)
let feed = i(vfeed)
let idd = -i(vdd)
print vbias_v feed idd
{% endif %}
.endc
.end
