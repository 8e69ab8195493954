{% macro sources(driver, load) %}
vinject {{ load }} {{ driver }} dc 0 ac 1
iinject 0 {{ driver }} dc 0 ac 0
{% endmacro %}
{# the two sweeps are read back as ac1 and ac2, so no other ac analysis may come first #}
{% macro loop_gain(driver, load, file, points, start, stop) %}
ac dec {{ points }} {{ start | number }} {{ stop | number }}
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec {{ points }} {{ start | number }} {{ stop | number }}
let tv = -ac1.{{ driver }} / ac1.{{ load }}
let ti = -(1 + ac2.vinject#branch) / ac2.vinject#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let t_real = real(t)
let t_imag = imag(t)
wrdata {{ file }} t_real t_imag
{% endmacro %}
