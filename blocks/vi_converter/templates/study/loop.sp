* converter loop on its schematic, {{ form }} form, {{ corner.name }} at {{ vin | number }} V
.lib {{ library }} {{ corner.process }}{{ "_mm" if mismatch else "" }}
.temp {{ corner.temp }}
{% macro total(device, parameter) %}
{% for path, subcircuit in members[device] %}@m.xdut.{{ path }}.m{{ subcircuit }}[{{ parameter }}]{{ " + " if not loop.last }}{% endfor %}
{% endmacro %}
{% macro first(device, parameter) %}@m.xdut.{{ members[device][0][0] }}.m{{ members[device][0][1] }}[{{ parameter }}]{% endmacro %}
{% import "inject.sp" as inject %}
{% set held = vbias is not none %}

{{ netlist }}
* sources
vdd vdd 0 {{ corner.vdd | number }}
vin vin 0 dc {{ vin | number }} ac {{ 1 if form == "closed" else 0 }}
ibias ibias 0 {{ ibias | number }}
viout iout 0 {{ iout_v | number }}
{% if held %}
* VBIAS held ideally, sinking the feed of P10
vbias vbias 0 {{ vbias | number }}
{% endif %}
xdut vdd 0 vin ibias iout{{ " v1 sense" if form == "open" }}{{ " vbias" if held }} vi_converter
{% if form == "open" %}

* loop broken between N1's drain and P2's gate
{{ inject.sources("v1", "sense") -}}
* G1 held at ground for ac only while N1's drain impedance is measured
chold xdut.g1 0 1e-30
{% endif %}
{% set vbias_node = "vbias" if held else "xdut.vbias" %}

.control
set wr_singlescale
set wr_vecnames
op
{% if form == "open" %}
let gm1 = {{ total("P2", "gm") }}
let gm3 = {{ total("P3", "gm") }}
let gm4 = {{ total("P4", "gm") }}
let gm5 = {{ total("N5", "gm") }}
let gn1 = {{ total("N1", "gds") }}
let nulling_ohm = 1 / ({{ total("NULLING", "gds") }})
let miller = @c.xdut.xmiller.x1.c1[capacitance]
let i1 = {{ total("N1", "id") }}
let itail = abs({{ total("P9", "id") }})
let vin_v = v(vin)
let vbias_v = v({{ vbias_node }})
let idd = -i(vdd)
let g2_v = v(xdut.g2)
let g1_x_v = v(xdut.g1) - v(xdut.x)
* the G1 pole split by the Miller capacitor, from the gate and drain capacitance on G1
* and on X
let cg1 = {{ total("P3", "cgg") }} + {{ total("P4", "cgg") }} + {{ total("P5", "cgg") }} + {{ total("P3", "cdd") }} + {{ total("N5", "cdd") }}
let cx = {{ total("N5", "cgg") }} + {{ total("N4", "cdd") }} + {{ total("P2", "cdd") }}
let g1_pole = (gm3 + gm5) * miller / (2 * pi * (cx * cg1 + miller * (cx + cg1)))
* the pole of the N3/N4 mirror at the diode's drain
let cm = {{ total("N3", "cgg") }} + {{ total("N4", "cgg") }} + {{ total("N3", "cdd") }} + {{ total("P1", "cdd") }}
let mirror_pole = ({{ total("N3", "gm") }}) / (2 * pi * cm)
print gm1 gm3 gm4 gm5 gn1 nulling_ohm miller i1 itail vin_v vbias_v idd g2_v g1_x_v cg1 cx g1_pole cm mirror_pole

{{ inject.loop_gain("v1", "sense", "loop_gain.data", points, start, stop) -}}

* N1's drain, with P4 idle and P2's gate on it
alter chold = 1
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec {{ points }} {{ start | number }} {{ stop | number }}
let z_real = real(v(v1))
let z_imag = imag(v(v1))
wrdata v1_impedance.data z_real z_imag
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
let vbias_v = v({{ vbias_node }})
let g1_x_v = v(xdut.g1) - v(xdut.x)
* saturation margins of the tail and the pair, and N2's overdrive
let tail_margin = abs({{ first("P9", "vds") }}) - abs({{ first("P9", "vdsat") }})
let p1_margin = abs({{ first("P1", "vds") }}) - abs({{ first("P1", "vdsat") }})
let p2_margin = abs({{ first("P2", "vds") }}) - abs({{ first("P2", "vdsat") }})
let n2_overdrive = {{ first("N2", "vgs") }} - {{ first("N2", "vth") }}
print iout idd vbias_v g1_x_v tail_margin p1_margin p2_margin n2_overdrive
{% endif %}
.endc
.end
