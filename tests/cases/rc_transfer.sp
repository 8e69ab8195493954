* single-pole rc, corner at 1 / (2 pi x 10 kohm x 1.5 pF)
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1.5p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 1e9
let h_real = real(v(out))
let h_imag = imag(v(out))
wrdata transfer.data h_real h_imag
.endc
.end
