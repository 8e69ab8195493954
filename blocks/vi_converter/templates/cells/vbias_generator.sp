{{ bias.spice() }}
{{ diode.spice() }}
.subckt {{ name }} {{ ports | join(" ") }}
xbias {{ bias.ports | join(" ") }} {{ bias.name }}
xdiode {{ diode.ports | join(" ") }} {{ diode.name }}
.ends {{ name }}
