LOISA sleep: the logic's outputs at the pins while the gated logic is off
* The gated logic's outputs are taken at their worst: every one high (its virtual ground has
* floated up to vdd while EN is low), driven from vdd through 5 kOhm. The always-on output
* clamps must hold every pin low while EN is low, and after EN rises until the logic's reset
* (wake, two clock edges) is over. CLK runs at the pin throughout; EN rises at 1 us.
* Prints out_max_v (the highest pin voltage over that time) and rdy_ns (EN's rise to the
* clamps' release).
Vdd vdd 0 {vdd}
Vck ckx 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 62n 125n)
Rck ckx clkin 50
Ven enx 0 pwl(0 0 1u 0 1.0005u {vdd})
Ren enx en 50
* gated clock for the wake flip-flops, as in the top level
Vz wz 0 {vdd}
Xck clkin en wz wz wz clk r1 h2 r2 vdd 0 clkbuf
Xwk en clk rstn rdy vdd 0 wake
* the gated logic's outputs, all high (fixture)
Vlh lh 0 {vdd}
Rl0 lh l0 5k
Rl1 lh l1 5k
Rl2 lh l2 5k
Rl3 lh l3 5k
Rl4 lh l4 5k
Rl5 lh l5 5k
Rl6 lh l6 5k
Rl7 lh l7 5k
Rl8 lh l8 5k
Rl9 lh l9 5k
Rl10 lh l10 5k
Rl11 lh l11 5k
Rl12 lh l12 5k
Rl13 lh l13 5k
Rl14 lh ldrdy 5k
Rl15 lh lbusy 5k
Rl16 lh lovr 5k
Xoc rdy l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 ldrdy lbusy lovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 drdy busy ovr vdd 0 oclamp
.tran 0.1n 1.5u
.control
set num_threads=1
run
meas tran trdy when v(rdy)=0.6 rise=1
let rdy_ns = (trdy - 1e-6)*1e9
meas tran dmax max v(drdy) from=0 to=trdy
meas tran bmax max v(busy) from=0 to=trdy
meas tran omax max v(ovr) from=0 to=trdy
meas tran d0max max v(d0) from=0 to=trdy
meas tran d13max max v(d13) from=0 to=trdy
meas tran dlate find v(drdy) at=1.45u
let m1 = dmax
if bmax gt m1
  let m1 = bmax
end
if omax gt m1
  let m1 = omax
end
if d0max gt m1
  let m1 = d0max
end
if d13max gt m1
  let m1 = d13max
end
echo "out_max_v = $&m1"
echo "rdy_ns = $&rdy_ns"
echo "drdy_after_v = $&dlate"
.endc
.end
