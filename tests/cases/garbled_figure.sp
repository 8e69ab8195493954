garbled figure
v1 a 0 1
r1 a 0 1k
.control
op
echo "current = 1.0e-3x"
.endc
.end
