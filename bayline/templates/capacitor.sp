.subckt {{ cap.name }} {{ cap.top }} {{ cap.bottom }}
x1 {{ cap.top }} {{ cap.bottom }} {{ cap.subcircuit }} w={{ cap.w | number }} l={{ cap.l | number }}
.ends {{ cap.name }}
