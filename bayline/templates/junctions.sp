{# the kit's models run with .option scale=1u, so areas are in um^2 and perimeters in um #}
{% set device = array.device if array is defined else device %}
{% set area = device.w * diffusion %}
{% set perimeter = 2 * (device.w + diffusion) %}
ad={{ area | number }} as={{ area | number }} pd={{ perimeter | number }} ps={{ perimeter | number }}