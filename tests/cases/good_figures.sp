divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let current = -i(v1)
let ratio = v(b) / v(a)
print current ratio
.endc
.end
