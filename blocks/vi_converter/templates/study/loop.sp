* converter loop with the real first stage, {{ form }} form, {{ corner.name }} at {{ vin | number }} V
.lib {{ library }} {{ corner.process }}{{ "_mm" if mismatch else "" }}
.temp {{ corner.temp }}
{% macro place(label, cell, nodes) %}
x{{ label }} {% for port in cell.ports %}{{ nodes[port] }} {% endfor %}{{ cell.name }}{% endmacro %}
{% macro total(label, cell, device, parameter) %}
{% for finger, subcircuit in cell.members[device] %}@m.x{{ label }}.x{{ finger }}.m{{ subcircuit }}[{{ parameter }}]{{ " + " if not loop.last }}{% endfor %}
{% endmacro %}
{% import "inject.sp" as inject %}
{% set p2_gate = "sense" if form == "open" else "v1" %}

{% for cell in cells.values() %}
{{ cell.text }}
{% endfor %}
* sources
vdd vdd 0 {{ corner.vdd | number }}
vin vin 0 dc {{ vin | number }} ac {{ 1 if form == "closed" else 0 }}
ibias bias 0 {{ ibias | number }}
viout iout 0 {{ iout_v | number }}

* bias and vbias generator
{{ place("bias", cells.bias, {"VDD": "vdd", "BIAS": "bias", "TAIL": "tail", "VBIAS": "vbias"}) }}
{% if vbias is none %}
{{ place("generator", cells.generator, {"VSS": "0", "VBIAS": "vbias"}) }}
{% else %}
* VBIAS held ideally, sinking the generator's feed
vbias vbias 0 {{ vbias | number }}
{% endif %}

* first stage
{{ place("pair", cells.pair, {"VDD": "vdd", "TAIL": "tail", "M": "m", "VIN": "vin", "X": "x", "V1": p2_gate}) }}
{{ place("load", cells.load, {"VSS": "0", "M": "m", "X": "x"}) }}

* second stage and compensation
{{ place("driver", cells.driver, {"d": "g1", "g": "x", "s": "0", "b": "0"}) }}
{{ place("nulling", cells.nulling, {"d": "z", "g": nulling_gate, "s": "x", "b": "0"}) }}
xmiller g1 z sky130_fd_pr__cap_mim_m3_1 w={{ miller.w | number }} l={{ miller.l | number }}

* output mirror and core
{{ place("output", cells.output, {"VDD": "vdd", "G1": "g1", "D1": "v1", "G2": "g2", "IOUT": "iout"}) }}
{{ place("core", cells.core, {"VSS": "0", "VIN": "vin", "VBIAS": "vbias", "D1": "v1", "G2": "g2"}) }}
{% if form == "open" %}

* loop broken between N1's drain and P2's gate
{{ inject.sources("v1", "sense") -}}
{% endif %}

.control
set wr_singlescale
set wr_vecnames
op
{% if form == "open" %}
let gm1 = {{ total("pair", cells.pair, "P2", "gm") }}
let gm3 = {{ total("output", cells.output, "P3", "gm") }}
let gm4 = {{ total("output", cells.output, "P4", "gm") }}
let gm5 = {{ total("driver", cells.driver, "N5", "gm") }}
let gn1 = {{ total("core", cells.core, "N1", "gds") }}
let nulling_ohm = 1 / ({{ total("nulling", cells.nulling, "NULLING", "gds") }})
let miller = @c.xmiller.c1[capacitance]
let i1 = {{ total("core", cells.core, "N1", "id") }}
let vin_v = v(vin)
let vbias_v = v(vbias)
let idd = -i(vdd)
let g2_v = v(g2)
* the G1 pole with N5 as a diode across the Miller capacitor, from the gate and drain
* capacitance on G1
let cg1 = {{ total("output", cells.output, "P3", "cgg") }} + {{ total("output", cells.output, "P4", "cgg") }} + {{ total("output", cells.output, "P5", "cgg") }} + {{ total("output", cells.output, "P3", "cdd") }} + {{ total("driver", cells.driver, "N5", "cdd") }}
let g1_pole = (gm3 + gm5) / (2 * pi * cg1)
print gm1 gm3 gm4 gm5 gn1 nulling_ohm miller i1 vin_v vbias_v idd g2_v cg1 g1_pole

{{ inject.loop_gain("v1", "sense", "loop_gain.data", points, start, stop) -}}
{% elif form == "closed" %}
let iout = i(viout)
print iout
ac dec {{ points }} {{ start | number }} {{ stop | number }}
let h_real = real(i(viout))
let h_imag = imag(i(viout))
wrdata transfer.data h_real h_imag
{% else %}
let iout = i(viout)
let idd = -i(vdd)
let vbias_v = v(vbias)
print iout idd vbias_v
{% endif %}
.endc
.end
