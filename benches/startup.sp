* bias start-up after a 10 us supply ramp

vdd vdd 0 pwl(0 0 10u {vdd})
vrst tmr_rst 0 0
xdut vdd 0 vbn vbnc vbp tmr_rst timeout bias

* unit load into 0.9 V
vload dn 0 0.9
xload dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
tran 20n 200u

* The band test runs on the samples, so a current that never settles
* reports the end of the run instead of a missing measurement.
let iload = -i(vload)
let ifinal = iload[length(iload) - 1]
let outside = abs(iload - ifinal) gt 0.05 * abs(ifinal)
let settle = vecmax(time * outside) * 1e6
if ifinal lt 20e-9
  let settle = 1000
end
let ifinal_na = ifinal * 1e9
echo "settle_us = $&settle"
echo "ifinal_na = $&ifinal_na"
.endc
.end
