* review case S1: gm(P4)/gN1 at {{ corner }}, VIN {{ vin }} V, VBIAS {{ vbias }} V
* N1's drain is held at VIN, then P3 is fed with half of N1's current so that P4 carries it
.lib {{ library }} {{ process }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vbias gb 0 {{ vbias }}
vn1 dn 0 {{ vin }}
xn1 dn gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5
ip3 g 0 40u
{% for index in range(2) %}
xp3_{{ index }} g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
{% endfor %}
vp4 dp 0 {{ vin }}
{% for index in range(4) %}
xp4_{{ index }} dp g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
{% endfor %}

.control
op
let half = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] / 2
alter ip3 dc = $&half
op
let i1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gn1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let vdsat_n1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let i4 = i(vp4)
let gm_p4 = {% for index in range(4) %}{{ " + " if index else "" }}@m.xp4_{{ index }}.msky130_fd_pr__pfet_g5v0d10v5[gm]{% endfor %}

let loop_ratio = gm_p4 / gn1
print i1 gn1 vdsat_n1 i4 gm_p4 loop_ratio
.endc
.end
