.subckt {{ array.name }} {{ array.ports | join(" ") }}
{% for finger in fingers %}
x{{ finger.name }} {{ finger.d }} {{ finger.g }} {{ finger.s }} {{ array.rail }} {{ array.device.subcircuit }} w={{ array.device.w | number }} l={{ array.device.l | number }}{% if diffusion %} {% include "junctions.sp" %}{% endif %}

{% endfor %}
.ends {{ array.name }}
