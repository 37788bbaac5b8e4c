int2_stb: op-amp 2 DC gain with loads, differential and CM loop gain by Tian injection
* Prints a0_db, ugf_mhz, pm_deg, cm_pm_deg, (cm_ugf_mhz), iop_ua, vocm_v, vgcm_v, and A0 at the ends
* of the residue's swing (a0_swing_hi_db, a0_swing_lo_db at w2 = +-0.45 V).
* As benches/int1_stb.sp, for int2: a0_db = |v(outp,outn)/v(vgp,vgn)| at 1 Hz with every real load
* (a ratio that the feedback around it does not change); ugf_mhz, pm_deg, cm_pm_deg at the upper
* 0 dB crossing of the loop gain by Tian's injection at the break outp-fbp / outn-fbn (x = op-amp
* side, y = C2 side); int2's CMFB senses at fbp/fbn, so the CM break opens the CMFB loop too.
* Drive: int1's output stand-in through 100 ohm into R2 (hold = 0, rst = 0, ctrim 3), at int1's output
*   CM law 0.2917*vdd (int1's CMFB reference; int1_stb shows 0.31-0.38 V over the corners). With a
*   fixed 0.35 V (first cut) it was 35-40 mV high at slow, and int2's CM PM at slow/105 C fell to 25-31
*   deg: its tail is then near triode and the pair's CM gain feeds back through C2.
* Loads, the real neighbour cells as the top level (spice/loisa.sp) joins them:
*   - sar (real cell) with smp = 1: its sampling array on w2 (bits 0, comparator clock high:
*     reset phase, a defined operating point);
*   - quant (real cell), clk held low, en high: its resistor sums load w2 (and the w1 stand-in,
*     the input at 0.3 V through 10 ohm, dsp/dsn and the references);
*   - dac (real cell) held at v = 0 (q_hi = q_lo = 0, dac_zero = 1, clk low) drives dsp/dsn at V0;
*     its R_dac runs to a 0.3 V stand-in of int1's virtual grounds (10 ohm); its latch is held at
*     v = 0 by a fixture resistor and checked after the operating point (otherwise nothing is printed);
*   - the top level's wire loads on w2, dsp, dsn.
* References: vrefp 0.6 V and vrefn 0 V from the bench through 10 ohm.
* DC servo (fixture, ideal): differential only (see below); the virtual grounds' CM is R2's (int1's output CM).
* Bias: the real bias cell (ib1 into a 30 kOhm stand-in of int1's diode). A crossing that is not
* found prints nothing.

Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ven en 0 {vdd}
Vr2 rst2 0 0
Vh2 hold2 0 0
Vt2 ct2 0 0
Vt1 ct1 0 {vdd}
Vt0 ct0 0 {vdd}
Vrp vrp0 0 0.6
Rrp vrp0 vrefp 10
Vrn vrn0 0 0
Rrn vrn0 vrefn 10
Vlo lo 0 0
Vhi hi 0 {vdd}

Xb en ib1 ib2 vdd 0 bias
Rib1 ib1 0 30k

* int1's output stand-in (w1), int1's output CM (0.2917*vdd) through 100 ohm
Vip sp 0 dc {0.2917*vdd} ac 0
Vin sn 0 dc {0.2917*vdd} ac 0
Rsp sp vinp 100
Rsn sn vinn 100
* the converter's input, 0.3 V through 10 ohm (quantizer's sum only)
Vup up0 0 0.3
Rup up0 uinp 10
Run up0 uinn 10
* int1's virtual grounds stand-in (R_dac's far end), 0.3 V through 10 ohm
Vvg vg10 0 0.3
Rvg1 vg10 vg1p 10
Rvg2 vg10 vg1n 10

X2 vinp vinn vgp vgn op on fp fn rst2 hold2 ct2 ct1 ct0 en ib2 vdd2 0 int2

Vtp fp op dc 0 ac 0
Vtn fn on dc 0 ac 0
Itp 0 op dc 0 ac 0
Itn 0 on dc 0 ac 0

* SAR sampling w2 (smp = 1, bits 0, comparator clock high)
Xs op on hi lo lo lo lo lo lo hi sq vrefp vrefn en vdd 0 sar
* quantizer: w1 = the stand-in, w2 = op/on; clk low
Xq uinp uinn vinp vinn op on dsp dsn lo qh ql en vrefp vrefn vdd 0 quant
* DAC held at v = 0
Xd lo lo hi lo vrefp vrefn vg1p vg1n dsp dsn up dn en vdd 0 dac
* the top level's wire loads
XCW3 op 0 cparasitic c=40f
XCW4 on 0 cparasitic c=40f
XCW5 dsp 0 cparasitic c=20f
XCW6 dsn 0 cparasitic c=20f

* DC servo (fixture, ideal; outside the IP), differential only: the output difference v(fp,fn),
* low-passed at 1.6e-10 Hz (1 ohm, 1e9 F), pulls current out of vgp and into vgn (1 mS), so the DC
* point has outp = outn while the virtual grounds' CM stays where R2 puts it (the stand-in of int1's
* output CM, as in operation). At 1 Hz the servo is 1.6e-10 of its DC strength. (An
* inductor across each C2, as in the first cut, tied the virtual ground to the output CM, 0.45 V,
* the reset state's level, which starved the PMOS input pair at slow.)
* Vsw offsets the servo's target: outp - outn = v(vsw) at DC (0, then +-0.45 V for the swing ends).
Gdm 0 dmf fp fsw 1
Vsw fsw fn dc 0
Rdm dmf 0 1
Cdm dmf 0 1e9
Gsvp vgp 0 dmf 0 1m
Gsvn 0 vgn dmf 0 1m

* operating-point aids: 1e12 ohm from every node to ground (1 pA/V, no effect on the figures) and
* starting guesses (the cell's own nodes, as in the schematic; the DAC latch at v = 0)
.option rshunt=1e12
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
.nodeset v(op)=0.45 v(on)=0.45 v(vgp)=0.33 v(vgn)=0.33
.nodeset v(x2.xoa.xp)=0.3 v(x2.xoa.xn)=0.3 v(x2.xoa.vcmfb)=0.4 v(x2.xoa.vcn)=0.53 v(x2.xoa.tail)=1.0

.control
set num_threads=1
op
let iop = -i(vdd2)*1e6
let vocm = (v(op)+v(on))/2
let vgcm = (v(vgp)+v(vgn))/2
echo "iop_ua = $&iop"
echo "vocm_v = $&vocm"
echo "vgcm_v = $&vgcm"

.endc
.include $ROOT/benches/dac_v0.inc
.include $ROOT/benches/loopgain.inc
.control
* A0 at the ends of the residue's swing as the SAR reads it (w2 = +-0.45 V: +-1.2 level*T^2, the
* design's largest residue; the T6 row of the review of the drawn core): benches/swing_a0.inc
set swing = 0.45
.endc
.include $ROOT/benches/swing_a0.inc
.end
