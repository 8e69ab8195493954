* a tap ring is one net, and the kit extracts no device for it
.subckt {{ ring.name }} {{ ring.rail }}
.ends {{ ring.name }}
