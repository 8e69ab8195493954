failed measure
v1 a 0 1
r1 a 0 1k
.control
dc v1 0 1 0.5
meas dc current find i(v1) when v(a)=5
echo "current = 1.0e-3"
.endc
.end
