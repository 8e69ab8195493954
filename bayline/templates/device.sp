.subckt {{ name }} d g s b
x1 d g s b {{ device.subcircuit }} w={{ device.w | number }} l={{ device.l | number }}{% if diffusion %} {% include "junctions.sp" %}{% endif %}

.ends {{ name }}
