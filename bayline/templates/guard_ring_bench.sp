* {{ ring.name }} resistance from the port corner to the far corner
* li and metal 1 of each side in parallel, corners at c0 (port) to c3
{% set order = ["bottom", "right", "top", "left"] %}

{% for side in order %}
{% set a = loop.index0 %}
{% set b = (loop.index0 + 1) % 4 %}
rli_{{ side }} c{{ a }} c{{ b }} {{ (squares["locali"][side] * sheet["locali"]) | number }}
rm1_{{ side }} c{{ a }} c{{ b }} {{ (squares["metal1"][side] * sheet["metal1"]) | number }}
{% endfor %}
itest 0 c2 1
vport c0 0 0

.control
op
let r_far_ohm = v(c2)
print r_far_ohm
.endc
.end
