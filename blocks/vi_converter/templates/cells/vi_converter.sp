{% for text in texts %}
{{ text }}
{% endfor %}
.subckt {{ name }} {{ ports | join(" ") }}
{% for instance in instances %}
x{{ instance.name }} {% for port in instance.cell.ports %}{{ instance.nets.get(port, port) }} {% endfor %}{{ instance.cell.name }}
{% endfor %}
.ends {{ name }}
