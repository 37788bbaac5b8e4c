sar_cmp: the SAR comparator's threshold (offset referred to w2) and decision time
* The SAR as the converter uses it: w2 from an op-amp-like source (1 kOhm, the top level's 40 fF
* of wire a side), smp and the bits from the logic through 5 kOhm with 0.2 ns edges 0.4 ns after
* the clock's rising edge, the clock through 50 ohm with 0.5 ns edges, references through 10 ohm;
* sar_q into 5 fF (the logic's input bridge and wire).
* Each trial is one transient of the cycle before sampling and the frame's first two SAR cycles:
* smp high until 20.4 ns (the top plates need it for the operating point), so the top plates hold
* w2 plus a pre-set step of -100 mV and the comparator decides low (trial D = 32) at the falling edge of 82.5 ns,
* as in a slow ramp; the step is removed at 100 ns; smp high from 145.4 to 270.4 ns, one cycle (the
* comparator rests in reset while sampling), the array samples w2 when smp falls; b5 is set
* (trial D = 32, threshold 0 V) and the comparator decides at 332.5 ns. A bisection on w2 (7 halvings of +-40 mV:
* 0.63 mV, against a 9.4 mV row) finds the threshold.
* sar_offset_mv: the w2 threshold of the D = 32 trial (ideal 0), i.e. the comparator's offset with
*   the sampling switches' charge injection; sar_offset_lsb: its effect on the code,
*   offset / 18.75 mV * 1.2384 LSB (one SAR step is 0.05 level*T^2 = 1.5*0.05*8192/496.125 LSB).
* t_dec_sar_ns: clk falling (50 %) to sar_q rising (50 %) for w2 1 mV past the threshold.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrp vrp0 0 0.6
Rrp vrp0 vrefp 10
Vrn vrn0 0 0
Rrn vrn0 vrefn 10
* clock 8 MHz: rising edges start at 20, 145, 270, 395 ns; falling at 82.5, 207.5, 332.5 ns
Vck ck0 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 125n)
Rck ck0 clk 50
* logic outputs: smp until 20.4 ns and from 145.4 to 270.4 ns, b5 from 20.4 ns (the D = 32 trial, the
* sampling state of the MSB), the other bits low
Vsm smp0 0 pwl(0 {vdd} 20.4n {vdd} 20.6n 0 145.4n 0 145.6n {vdd} 270.4n {vdd} 270.6n 0)
Rsm smp0 smp 5k
Vb5 b50 0 pwl(0 0 20.4n 0 20.6n {vdd})
Rb5 b50 b5 5k
Vlo lo0 0 0
Rb4 lo0 b4 5k
Rb3 lo0 b3 5k
Rb2 lo0 b2 5k
Rb1 lo0 b1 5k
Rb0 lo0 b0 5k
* w2: CM 0.45 V; vtp/vtn set the differential, ep/en1 add the pre-set step (2 .. 100 ns)
Vsh sh 0 pwl(0 0 2n 0 3n 1 100n 1 101n 0)
Vcm cm 0 0.45
Vtp ip1 cm dc 0
Ep ip2 ip1 sh 0 -0.05
Rip ip2 w2p 1k
Vtn in1 cm dc 0
En1 in2 in1 sh 0 0.05
Rin in2 w2n 1k
XCW3 w2p 0 cparasitic c=40f
XCW4 w2n 0 cparasitic c=40f
Cq sar_q 0 5f
Xs w2p w2n smp b5 b4 b3 b2 b1 b0 clk sar_q vrefp vrefn en vdd 0 sar

.control
set num_threads=1
save v(clk) v(sar_q) v(vdd)
setplot const
let vh = 0
let wlo = 0
let whi = 0
let wm = 0
let it = 0
let thr = 0
let tds = -1
op
let const.vh = v(vdd)/2
destroy all
* ---- bisection on w2 (sar_q = w2 > thr)
let const.wlo = -0.04
let const.whi = 0.04
let const.it = 0
while it lt 7
  let const.wm = (wlo + whi)/2
  let vt = wm/2
  alter vtp dc = vt
  let vt = -wm/2
  alter vtn dc = vt
  tran 1n 391n
  meas tran qv find v(sar_q) at=390n
  let qb = qv gt vh
  if qb
    let const.whi = wm
  else
    let const.wlo = wm
  end
  destroy all
  let const.it = it + 1
end
let const.thr = (wlo + whi)/2
* a threshold at either end of the bracket is not a threshold
let ok = (thr gt -0.039) & (thr lt 0.039)
* ---- decision time: 1 mV past the threshold, previous decision low
let vt = (thr + 0.001)/2
alter vtp dc = vt
let vt = -(thr + 0.001)/2
alter vtn dc = vt
tran 0.1n 391n
meas tran tck when v(clk)=$&vh fall=3
meas tran tq when v(sar_q)=$&vh rise=1 td=300n
let td = (tq - tck)*1e9
let const.tds = td
destroy all
if ok
  let off = 1000*thr
  let offl = 1000*thr/18.75*1.2384
  echo "sar_offset_mv = $&off"
  echo "sar_offset_lsb = $&offl"
  echo "t_dec_sar_ns = $&tds"
else
  echo "threshold outside the bracket: nothing printed"
  print thr
end
.endc
.end
