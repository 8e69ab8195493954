* pair {{ pair.first.name }}:{{ pair.second.name }} = {{ pair.fingers_of("A") }}:{{ pair.fingers_of("B") }} fingers on tail {{ pair.tail }}
{% include "array.sp" %}
