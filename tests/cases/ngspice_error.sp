unknown subcircuit
v1 a 0 1
r1 a 0 1k
x1 a 0 nosuchcell
.control
op
echo "current = 1.0e-3"
.endc
.end
