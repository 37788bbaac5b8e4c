quant_dec: quantizer thresholds (offset at the sum), decision time and kickback residual
* The quantizer as the converter uses it: u through 10 ohm; w1 and w2 from op-amp-like sources
* (1 kOhm, the top level's wire loads); dsp/dsn from the real DAC (spice/dac.sp's subckt, with its
* V0 divider, buffer and switches) held at v = 0 (dac_zero high; its R_dac ends on a 0.3 V source
* that stands in for int1's virtual grounds), so q_hi/q_lo load the DAC's own input gates and the
* sum sees the DAC's own switch nodes; the clock through 50 ohm with 0.5 ns edges; references
* through 10 ohm.
* Each trial is one transient: the clock edge at 20 ns decides on the input plus a pre-set step
* of -0.6 level (hi) or +0.6 level (lo), so the previous decision is low as in a slow ramp; the step
* is removed at 50 ns and the edge at 145 ns decides on the test input. A bisection on u
* (7 halvings of +-35 mV at the sum: 0.55 mV, against a 20 mV row) finds each comparator's threshold.
* quant_offset_hi_mv, _lo_mv: (u_thr -+ 1/2) * k_sum, the threshold error referred to the sum
*   node; k_sum = the sum's differential gain per level, from two operating points.
* t_dec_hi_ns, t_dec_lo_ns, t_dec_ns: clk rising (50 %) to q_hi rising (or q_lo) for an input
*   1 mV at the sum past the threshold, previous decision low.
* kick_sum_uv, kick_w1_uv, kick_w2_uv: differential disturbance left at the next rising edge
*   (270 ns) against the operating point before any clock edge (1 ns).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrp vrp0 0 0.6
Rrp vrp0 vrefp 10
Vrn vrn0 0 0
Rrn vrn0 vrefn 10
* clock 8 MHz: rising edges start at 20, 145, 270 ns
Vck ck0 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 125n)
Rck ck0 clk 50
* input: CM 0.3 V; vtp/vtn set u (0.45 V a side per level), ep/en1 add the pre-set step (2 .. 50 ns)
Vsh sh 0 pwl(0 0 2n 0 3n 1 50n 1 51n 0)
Vcm cm 0 0.3
Vtp ip1 cm dc 0
Ep ip2 ip1 sh 0 0
Rip ip2 vinp 10
Vtn in1 cm dc 0
En1 in2 in1 sh 0 0
Rin in2 vinn 10
* w1 (int1's output CM 0.35 V) and w2 (int2's output CM 0.45 V), zero differential
Vw1 w10 0 0.35
Rw1p w10 w1p 1k
Rw1n w10 w1n 1k
Vw2 w20 0 0.45
Rw2p w20 w2p 1k
Rw2n w20 w2n 1k
XCW1 w1p 0 cparasitic c=30f
XCW2 w1n 0 cparasitic c=30f
XCW3 w2p 0 cparasitic c=40f
XCW4 w2n 0 cparasitic c=40f
XCW5 dsp 0 cparasitic c=20f
XCW6 dsn 0 cparasitic c=20f
* the real DAC held at v = 0: dac_zero high makes every latched state zero; R_dac's ends on 0.3 V
Vvg vgd 0 0.3
Xd q_hi q_lo vdd clk vrefp vrefn vgd vgd dsp dsn up dn en vdd 0 dac
* the DAC's falling-edge latch as the operating point finds it is either state: 10 kOhm on each
* flip-flop's master node m1 and slave node qb hold up and dn at q = 0 and zero at q = 1 (v = 0), the
* state that the clocked inputs also give, so they carry no current (fixture, as in int1_stb)
Rfxu xd.upqb vdd 10k
Rfxd xd.dnqb vdd 10k
Rfmu xd.xfu.m1 0 10k
Rfmd xd.xfd.m1 0 10k
Rfxz xd.zqb 0 10k
Rfmz xd.xfz.m1 vdd 10k
Xq vinp vinn w1p w1n w2p w2n dsp dsn clk q_hi q_lo en vrefp vrefn vdd 0 quant

.control
set num_threads=1
save v(clk) v(q_hi) v(q_lo) v(xq.sph) v(xq.snh) v(xq.spl) v(xq.snl) v(w1p) v(w1n) v(w2p) v(w2n) v(vdd)
* state of the searches, kept in the constants plot (every analysis plot is destroyed after use)
setplot const
let ksh = 0
let ksl = 0
let vh = 0
let side = 0
let pre = 0
let ulo = 0
let uhi = 0
let it = 0
let um = 0
let thr0 = 0
let thr1 = 0
let ok0 = 0
let ok1 = 0
let kick_s = 0
let kick_1 = 0
let kick_2 = 0
let tdh = -1
let tdl = -1
* ---- the sum's gain per level (comparators in reset, clk low)
alter vtp dc = 0.225
alter vtn dc = -0.225
op
let dh0 = v(xq.sph) - v(xq.snh)
let dl0 = v(xq.spl) - v(xq.snl)
let const.vh = v(vdd)/2
alter vtp dc = 0.27
alter vtn dc = -0.27
op
let const.ksh = (v(xq.sph) - v(xq.snh) - op1.dh0)/0.1
let const.ksl = (v(xq.spl) - v(xq.snl) - op1.dl0)/0.1
destroy all
let ksum_mv = ksh*1000
echo "k_sum_mv_per_level = $&ksum_mv"

* ---- bisections: side 1 = hi (q_hi = u > thr), side -1 = lo (q_lo = u < thr)
let const.side = 1
while side ge -1
  let const.pre = -0.6*side
  let const.ulo = side*0.5 - 0.35
  let const.uhi = side*0.5 + 0.35
  let const.it = 0
  while it lt 7
    let const.um = (ulo + uhi)/2
    let vt = 0.45*um
    alter vtp dc = vt
    let vt = -0.45*um
    alter vtn dc = vt
    let gp = 0.45*pre
    alter ep gain = gp
    let gp = -0.45*pre
    alter en1 gain = gp
    tran 1n 240n
    if side gt 0
      meas tran qv find v(q_hi) at=239n
    else
      meas tran qv find v(q_lo) at=239n
    end
    let qb = qv gt vh
    if side gt 0
      if qb
        let const.uhi = um
      else
        let const.ulo = um
      end
    else
      if qb
        let const.ulo = um
      else
        let const.uhi = um
      end
    end
    destroy all
    let const.it = it + 1
  end
* a threshold at either end of the bracket is not a threshold
  let tr = (ulo + uhi)/2
  let okr = (tr gt (side*0.5 - 0.34)) & (tr lt (side*0.5 + 0.34))
  if side gt 0
    let const.thr0 = tr
    let const.ok0 = okr
  else
    let const.thr1 = tr
    let const.ok1 = okr
  end
  let const.side = side - 2
end
let allok = ok0 & ok1
if allok
  let off_hi = 1000*ksh*(thr0 - 0.5)
  let off_lo = 1000*ksl*(thr1 + 0.5)
  echo "quant_offset_hi_mv = $&off_hi"
  echo "quant_offset_lo_mv = $&off_lo"
else
  echo "threshold outside the bracket: no offset printed"
  print thr0 thr1
end

* ---- decision time and kickback: 1 mV at the sum past the threshold, previous decision low
let const.side = 1
while side ge -1
  if side gt 0
    let const.um = thr0 + 0.001/ksh
  else
    let const.um = thr1 - 0.001/ksl
  end
  let const.pre = -0.6*side
  let vt = 0.45*um
  alter vtp dc = vt
  let vt = -0.45*um
  alter vtn dc = vt
  let gp = 0.45*pre
  alter ep gain = gp
  let gp = -0.45*pre
  alter en1 gain = gp
  tran 0.1n 275n
  let dsh = v(xq.sph) - v(xq.snh)
  let dsl = v(xq.spl) - v(xq.snl)
  let dw1 = v(w1p) - v(w1n)
  let dw2 = v(w2p) - v(w2n)
  meas tran tck when v(clk)=$&vh rise=2
  if side gt 0
    meas tran tq when v(q_hi)=$&vh rise=1 td=140n
  else
    meas tran tq when v(q_lo)=$&vh rise=1 td=140n
  end
  let td = (tq - tck)*1e9
  if side gt 0
    let const.tdh = td
  else
    let const.tdl = td
  end
  meas tran sh0 find dsh at=1n
  meas tran sh1 find dsh at=269.9n
  meas tran sl0 find dsl at=1n
  meas tran sl1 find dsl at=269.9n
  meas tran w10 find dw1 at=1n
  meas tran w11 find dw1 at=269.9n
  meas tran w20 find dw2 at=1n
  meas tran w21 find dw2 at=269.9n
  let ks = 1e6*abs(sh1 - sh0)
  let ks2 = 1e6*abs(sl1 - sl0)
  if ks2 gt ks
    let ks = ks2
  end
  if ks gt kick_s
    let const.kick_s = ks
  end
  let k1 = 1e6*abs(w11 - w10)
  if k1 gt kick_1
    let const.kick_1 = k1
  end
  let k2 = 1e6*abs(w21 - w20)
  if k2 gt kick_2
    let const.kick_2 = k2
  end
  destroy all
  let const.side = side - 2
end
let tdmax = tdh
if tdl gt tdmax
  let tdmax = tdl
end
if allok
  echo "t_dec_hi_ns = $&tdh"
  echo "t_dec_lo_ns = $&tdl"
  echo "t_dec_ns = $&tdmax"
  echo "kick_sum_uv = $&kick_s"
  echo "kick_w1_uv = $&kick_1"
  echo "kick_w2_uv = $&kick_2"
end
.endc
.end
