{% for group in mirror.groups %}
* mirror {{ group | map(attribute="name") | join(":") }} = {{ group | map(attribute="fingers") | join(":") }} fingers
{% endfor %}
{% include "array.sp" %}
