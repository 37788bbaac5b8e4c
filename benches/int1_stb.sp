int1_stb: op-amp 1 DC gain with loads, differential and CM loop gain by Tian injection
* Prints a0_db, ugf_mhz, pm_deg, cm_pm_deg, (cm_ugf_mhz), iop_ua, vocm_v, vgcm_v, the stage-1
* operating point (xp_v, x3p_v, yp_v, vdda_v) and A0 at the ends of the full-scale swing
* (a0_swing_hi_db at w1 = outp - outn = +0.36 V, a0_swing_lo_db at -0.36 V). The loop-gain part is
* benches/loopgain.inc, shared with int2_stb.
* a0_db: |v(outp,outn)/v(vgp,vgn)| at 1 Hz, the op-amp's own gain with every real load; the ratio
*   does not depend on the feedback around it. A differential-only DC servo outside the IP (fixture,
*   see "DC servos" below; open above ~1e-9 Hz) sets the DC point.
* ugf_mhz, pm_deg: upper 0 dB crossing of the loop gain T, by Tian's double injection (voltage
*   source in series, current source into the op-amp side) at the break outp-fbp / outn-fbn,
*   where the level above joins the op-amp output to C1's plate. Tv = -v(x)/v(y) (x op-amp side,
*   y C1 side), Ti = i(x)/i(y), T = (Tv*Ti - 1)/(Tv + Ti + 2); differential (dm) and common-mode
*   (cm) injection. int1's CMFB senses at fbp/fbn, so the CM break opens the CMFB loop too.
* Loads, the real neighbour cells as the top level (spice/loisa.sp) joins them:
*   - R_in to a 10 ohm source at 0.3 V CM (the converter's input);
*   - dac (real cell) held at v = 0: q_hi = q_lo = 0, dac_zero = 1, clk static low, en high; its
*     R_dac loads vgp/vgn to V0 from its own divider; its latch is held at v = 0 by a fixture resistor and
*     checked after the operating point (up or dn high: nothing is printed);
*   - quant (real cell), clk held low (comparators in reset), en high: its resistor sums load w1,
*     w2, the input, dsp/dsn and the references;
*   - int2 (real cell, ctrim 3, integrating; a differential 1 H servo across C2 keeps its virtual ground a
*     virtual ground at 1 Hz and opens above ~1 kHz), whose R2 loads w1;
*   - sar (real cell) on w2 with smp = 1 (its sampling array on w2), bits 0, its comparator's
*     clock held high (reset phase: a defined operating point; the quantizer's clock is a
*     separate fixture net here);
*   - the top level's wire loads on w1, w2, dsp, dsn.
* References: vrefp 0.6 V and vrefn 0 V from the bench through 10 ohm.
* Bias: the real bias cell.
* A crossing that is not found prints nothing, so the row fails rather than keep a stale value.
* noise_nv, noise_uv: the converter's input-referred noise, an estimate from .noise (ngspice has no
*   periodic noise analysis, and its devices are silent in transient): every noisy device of the bench
*   (op-amp 1, R_in, R_dac, the DAC's V0 path, the bias cell, the loads) referred to the differential
*   input, weighted by the incremental conversion's own transfer |H(f)|^2, H = the (W - t) weighting
*   of the window W = 31.5 T over G = W^2/2 (noise bandwidth (2/3)/W = 169 kHz), from 195 Hz (one bin
*   of the 1024-conversion tone record; what is slower reads as offset) to 2 MHz (beyond it |H|^2 is
*   under 2e-3, and the input referral through int1's 1/(s R_in C1) grows with the op-amp's output
*   noise, which int2 averages rather than int1 integrates). noise_uv is that rms;
*   noise_nv the white density with the same rms (noise_uv over sqrt(169 kHz)), which the model takes;
*   noise_1k_nv, noise_100k_nv: the density at 1 and 100 kHz (op-amp 1's flicker, the white floor).
* rppd_noise_ratio: a lone rppd unit's noise against 4kTR at its own resistance (1 for a resistor that
*   makes its thermal noise; the kit's rppd is an OSDI model with its own noise).

Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ven en 0 {vdd}
Vr1 rst1 0 0
Vr2 rst2 0 0
Vh2 hold2 0 0
* ctrim = 3 (nominal)
Vt2 ct2 0 0
Vt1 ct1 0 {vdd}
Vt0 ct0 0 {vdd}
* references through 10 ohm
Vrp vrp0 0 0.6
Rrp vrp0 vrefp 10
Vrn vrn0 0 0
Rrn vrn0 vrefn 10
* static logic levels (fixture)
Vlo lo 0 0
Vhi hi 0 {vdd}

Xb en ib1 ib2 vdd 0 bias

* input: 0.3 V CM through 10 ohm (AC only in the a0 run)
Vip sp 0 dc 0.3 ac 0
Vin sn 0 dc 0.3 ac 0
Rsp sp vinp 10
Rsn sn vinn 10

X1 vinp vinn vgp vgn op on fp fn rst1 ct2 ct1 ct0 en ib1 vdd1 0 int1

* a lone rppd unit (the R_in unit), to check that the kit's resistor makes thermal noise: 1 uA sets
* its resistance at the operating point, 1 fF couples the noise run's (noiseless) input
Itst 0 rt dc 1u
Vtst tsx 0 dc 0 ac 0
Ctst tsx rt 1f
XRtst rt 0 0 rppd w=1u l=32.16u b=0

* Tian injection at the break (y = fp/fn, C1 side; x = op/on, op-amp side)
Vtp fp op dc 0 ac 0
Vtn fn on dc 0 ac 0
Itp 0 op dc 0 ac 0
Itn 0 on dc 0 ac 0

* DAC held at v = 0 (q_hi = q_lo = 0, dac_zero = 1, clk low)
Xd lo lo hi lo vrefp vrefn vgp vgn dsp dsn up dn en vdd 0 dac
* quantizer: w1 = op/on, w2 = int2's outputs; clk low
Xq vinp vinn op on w2p w2n dsp dsn lo qh ql en vrefp vrefn vdd 0 quant
* int2 as load, integrating
X2 op on vg2p vg2n w2p w2n w2p w2n rst2 hold2 ct2 ct1 ct0 en ib2 vdd2 0 int2
* SAR sampling w2 (smp = 1, bits 0, comparator clock high)
Xs w2p w2n hi lo lo lo lo lo lo hi sq vrefp vrefn en vdd 0 sar
* the top level's wire loads
XCW1 op 0 cparasitic c=30f
XCW2 on 0 cparasitic c=30f
XCW3 w2p 0 cparasitic c=40f
XCW4 w2n 0 cparasitic c=40f
XCW5 dsp 0 cparasitic c=20f
XCW6 dsn 0 cparasitic c=20f

* DC servos (fixture, ideal; outside the IP):
* - int1: a differential-only servo. The output difference v(fp,fn), low-passed at 1.6e-10 Hz
*   (1 ohm, 1e9 F), pulls current out of vgp and into vgn (1 mS), so the DC point has outp = outn
*   while the virtual grounds' common mode is left where the real DC paths put it (R_in from the
*   0.3 V input, R_dac from V0: 0.3 V, as in operation). At 1 Hz the servo is 1.6e-10 of its DC
*   strength, so a0_db and the loop gains are the open op-amp's. (An inductor across each C1, as in
*   the first cut, also tied the virtual ground's CM to the output CM; at slow/-40 C that DC point
*   was a latched state with the outputs high and the input pair starved.)
*   Vsw offsets the servo's target: outp - outn = v(vsw) at DC (0, then +-0.36 V for the swing ends).
Gdm 0 dmf fp fsw 1
Vsw fsw fn dc 0
Rdm dmf 0 1
Cdm dmf 0 1e9
Gsvp vgp 0 dmf 0 1m
Gsvn 0 vgn dmf 0 1m
* - int2 (load): a differential-only 1 H across C2 (6 ohm at 1 Hz: int2 integrating, its virtual
*   ground a virtual ground, so R2 loads w1 as in band; open above ~1 kHz): the differential part of
*   w2n - vg2p drives 1 H, whose current goes into vg2p and out of vg2n. Its common mode is left to
*   the real DC paths: R2 from w1 puts int2's virtual-ground CM at int1's output CM, as in
*   operation, where R2 carries no DC current, and int2's CMFB sets w2's. (Two plain inductors from
*   w2n to vg2p and w2p to vg2n, with a DC source each meant to put vg2's CM 0.0833*vdd under w2's,
*   closed int2's common mode on itself, the sources' sign put vg2 above w2, and the operating
*   point was int2 latched with w2 at 0.88-1.30 V at every corner, R2 feeding ~9 uA into each of
*   int1's outputs; at slow/105 C it took source stepping.)
B2dm e2d 0 v = (v(w2n) - v(w2p) - v(vg2p) + v(vg2n)) / 2
L2dm e2d e2l 1
V2dm e2l 0 0
F2p 0 vg2p V2dm 1
F2n vg2n 0 V2dm 1

* operating-point aids: 1e10 ohm from every node to ground (10 pA/V: A0 and PM within 0.03 dB and
* 0.01 deg of 1e12 ohm at tt/-40 C, where with 1e12 ohm the operating point of int1 extracted failed
* in some analyses, every fallback too), up to 1000 Newton iterations before gmin stepping, and
* starting guesses (the cells' own nodes, as in the schematic; the DAC latch at v = 0)
.option rshunt=1e10 itl1=1000
* the DAC's falling-edge latch is bistable with clk static, and a .nodeset does not survive the
* operating point's gmin stepping: 10 kOhm on each flip-flop's master node m1 and slave node qb hold
* the up and dn flip-flops at q = 0 and the zero flip-flop at q = 1 (v = 0, the V0 switches on); in
* that state they carry no current (fixture).
Rfxu xd.upqb hi 10k
Rfxd xd.dnqb hi 10k
Rfmu xd.xfu.m1 lo 10k
Rfmd xd.xfd.m1 lo 10k
Rfxz xd.zqb lo 10k
Rfmz xd.xfz.m1 hi 10k
.nodeset v(op)=0.35 v(on)=0.35 v(vgp)=0.3 v(vgn)=0.3 v(w2p)=0.45 v(w2n)=0.45 v(vg2p)=0.35 v(vg2n)=0.35
.nodeset v(x1.xoa.xp)=0.45 v(x1.xoa.xn)=0.45 v(x1.xoa.x3p)=0.15 v(x1.xoa.x3n)=0.15 v(x1.xoa.vcmfb)=0.4
.nodeset v(x1.xoa.vcn)=0.5 v(x1.xoa.tail)=0.9 v(x1.xoa.yp)=1.0 v(x1.xoa.yn)=1.0 v(x1.xoa.vcp)=0.55
.nodeset v(x2.xoa.xp)=0.3 v(x2.xoa.xn)=0.3 v(x2.xoa.vcmfb)=0.4 v(x2.xoa.vcn)=0.53 v(x2.xoa.tail)=1.0

.control
set num_threads=1
op
let iop = -i(vdd1)*1e6
let vocm = (v(op)+v(on))/2
let vgcm = (v(vgp)+v(vgn))/2
echo "iop_ua = $&iop"
echo "vocm_v = $&vocm"
echo "vgcm_v = $&vgcm"

* op-amp 1's stage 1: output xp, fold node x3p (NMOS sink drain), PMOS load drain yp, switched supply
let xpv = v(x1.xoa.xp)
let x3pv = v(x1.xoa.x3p)
let ypv = v(x1.xoa.yp)
let vddav = v(x1.xoa.vdda)
echo "xp_v = $&xpv"
echo "x3p_v = $&x3pv"
echo "yp_v = $&ypv"
echo "vdda_v = $&vddav"
.endc
.include $ROOT/benches/dac_v0.inc
.include $ROOT/benches/loopgain.inc
.control
* input-referred noise, vip alone as the input (its CM half is rejected)
alter vip acmag = 1
noise v(op,on) vip dec 20 100 2meg
* the current plot holds the integrated noise; without it, the spectrum's plot is current
destroy $curplot
let fr = real(frequency)
let sn = inoise_spectrum^2
let ww = 31.5 * 125e-9
let om = 2 * pi * fr
* H = integral over the window of (W - t) exp(-j om t) dt / G = (W/(j om) + (1 - exp(-j om W))/om^2) / G
let hre = (1 - cos(om * ww)) / om^2
let him = sin(om * ww) / om^2 - ww / om
let h2 = (hre^2 + him^2) / (ww^2 / 2)^2
let n = length(fr)
let acc = 0
let k = 1
while k lt n
  if fr[k-1] ge 195
    let acc = acc + 0.5 * (sn[k] * h2[k] + sn[k-1] * h2[k-1]) * (fr[k] - fr[k-1])
  end
  let k = k + 1
end
let noise_uv = sqrt(acc) * 1e6
let noise_nv = sqrt(acc / (2 / 3 / ww)) * 1e9
let n1k = inoise_spectrum[20] * 1e9
let n100k = inoise_spectrum[60] * 1e9
echo "noise_uv = $&noise_uv"
echo "noise_nv = $&noise_nv"
echo "noise_1k_nv = $&n1k"
echo "noise_100k_nv = $&n100k"
alter vip acmag = 0
alter vtst acmag = 1
noise v(rt) vtst lin 3 10k 100k
let kb = 1.380649e-23
let tk = $temp + 273.15
let rtst = op1.v(rt) / 1e-6
let ratio = onoise_total^2 / 90e3 / (4 * kb * tk * rtst)
echo "rppd_noise_ratio = $&ratio"
alter vtst acmag = 0
.endc
.control
* A0 at the ends of the full-scale swing (w1 = outp - outn = +-0.36 V): benches/swing_a0.inc
set swing = 0.36
.endc
.include $ROOT/benches/swing_a0.inc
.end
