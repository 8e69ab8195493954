* vbias generator candidate {{ name }} at {{ corner.name }}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

{% for text in subcircuits %}
{{ text }}
{% endfor %}
vdd vdd 0 {{ corner.vdd | number }}
{{ netlist }}

.control
op
let vbias_v = v(vbias)
print vbias_v
.endc
.end
