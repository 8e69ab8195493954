{{ bias.spice(diffusion=diffusion) }}
{{ diode.spice(diffusion=diffusion) }}
.subckt {{ name }} {{ ports | join(" ") }}
xbias {{ bias.ports | join(" ") }} {{ bias.name }}
xdiode {{ diode.ports | join(" ") }} {{ diode.name }}
.ends {{ name }}
