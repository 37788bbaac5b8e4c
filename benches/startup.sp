LOISA startup: the bias block starting from all-zero, loaded by both op-amps
* From an all-zero state (uic: every node at 0 V, vdd on), en rises at 50 ns with a 0.5 ns
* edge through 50 ohm. settle_ns is the time from en's rise until the bias current into
* op-amp 1 stays within 1 % of its final value (taken at the end, 2 us).
Vdd vdd 0 {vdd}
Ven enx 0 pwl(0 0 50n 0 50.5n {vdd})
Ren enx en 50
Xb en ib1x ib2x vdd 0 bias
Vi1 ib1x ib1 0
Vi2 ib2x ib2 0
* the op-amps as the bias block's loads, with their integrators in reset
Vcm cm 0 0.3
Rsp cm vinp 10
Rsn cm vinn 10
Xi1 vinp vinn vg1p vg1n w1p w1n w1p w1n vdd 0 vdd vdd en ib1 vdd 0 int1
Xi2 w1p w1n vg2p vg2n w2p w2n w2p w2n vdd vdd 0 vdd vdd en ib2 vdd 0 int2
.tran 0.2n 2u uic
.control
set num_threads=1
run
let i1 = i(vi1)
meas tran ifin avg i1 from=1.9u to=2u
let err = abs(i1/ifin - 1)
meas tran tset when err=0.01 cross=last
let settle = (tset - 50e-9)*1e9
if tset gt 0
  echo "settle_ns = $&settle"
end
let ib1_ua = ifin*1e6
echo "ib1_ua = $&ib1_ua"
.endc
.end
