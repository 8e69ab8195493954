missing figure
v1 a 0 1
r1 a 0 1k
.control
op
let current = -i(v1)
print current
.endc
.end
