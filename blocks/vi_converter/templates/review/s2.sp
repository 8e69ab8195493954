* review case S2: spread of I1 from N1 against an equal VBIAS diode, {{ process }} {{ temp }} C
* 30 mismatch samples, seeds 1 to 30, each drawn by setseed and reset
.lib {{ library }} {{ process }}_mm
.temp {{ temp }}

vn1 dn 0 {{ vin }}
ibias 0 vb {{ ibias }}
xdiode vb vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5
xn1 dn vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5

.control
let samples = vector(30)
let index = 0
while index < 30
  let seed = index + 1
  setseed $&seed
  reset
  op
  let samples[index] = -i(vn1)
  let index = index + 1
end
let mean_i1 = mean(samples)
let sigma_i1 = sqrt(mean((samples - mean_i1) ^ 2) * 30 / 29)
let three_sigma_ua = 3e6 * sigma_i1
print samples[0] samples[1] samples[29]
print mean_i1 sigma_i1 three_sigma_ua
.endc
.end
