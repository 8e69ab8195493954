* double injection across a break with finite impedance on both sides
{% import "inject.sp" as inject %}
rload sense 0 {{ load_ohm | number }}
cload sense 0 {{ load_farad | number }}
eamp drive 0 sense 0 {{ -gain | number }}
rdrive drive v1 {{ drive_ohm | number }}
{{ inject.sources("v1", "sense") -}}

.control
set wr_singlescale
set wr_vecnames
{{ inject.loop_gain("v1", "sense", "loop_gain.data", 50, 1e3, 1e12) -}}
.endc
.end
