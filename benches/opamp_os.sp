opamp_os: input offsets of op-amp 1 and op-amp 2 at their operating points, and the converter offset
* The integrators with their real DC loads (R_in from 10 ohm at 0.3 V CM; the DAC's v = 0 path,
* R_dac and its zero switch to V0; quant's resistor sums; int2 on w1; the top level's wire
* loads; the bias cell's nominal 10 uA), in one operating point. DC servos outside the IP close each
* op-amp's DC loop without moving its common modes:
* - int1: a differential-only servo pulls 10 uA/V of w1 out of vgp and into vgn; it leaves
*   w1 = 5*Vos1, so vgp - vgn = -Vos1 - w1/A = -Vos1 within 0.5 % (A >= 60 dB), at 0.3 V input CM.
*   (A 1 mS servo made the operating point fail in some mismatch samples.)
* - int2: the same servo on w2 (into vg2p/vg2n): vg2p - vg2n = -Vos2, its virtual-ground CM left
*   at w1's CM through R2, as while it integrates.
* opamp1_os_mv = v(vgn) - v(vgp), opamp2_os_mv = v(vg2n) - v(vg2p).
* Referred to the converter's input (differential volts), from the frame (window W = 31.5 T,
*   input weight W^2/2 = 496.125 T^2, g1 = 0.321 V, g2 = 0.375 V, one level = 0.9 V):
*   op-amp 1: its virtual-ground offset drives Vos1*(1/R_in + 1/R_dac) into C1 (no other DC path
*   reaches the summing node), i.e. 2.5*Vos1 at the input; its output carries Vos1 into int2 for
*   the whole window, x1 + Vos1/g1, which the reconstruction divides by W/(2T) = 15.75:
*   0.9 V/(g1*15.75) = 0.178*Vos1. Total 2.678*Vos1.
*   op-amp 2: its virtual-ground offset drives Vos2/R2 into C2, as an offset Vos2 of w1
*   (0.178*Vos2), and its output carries Vos2 into the residue, divided by 496.125:
*   0.9 V/(g2*496.125) = 0.0048*Vos2. Total 0.183*Vos2: the first integrator's gain over the
*   window (15.75) suppresses it.
*   In LSB (73.24 uV = 0.6 V/8192): 36.56 LSB/mV for op-amp 1, 2.50 LSB/mV for op-amp 2.
* opamp1_lsb, opamp2_lsb: each op-amp's share; opamp_conv_os_lsb: their sum, untrimmed.
* int1_node_uv: the servo's differential current times R_in (25 kOhm), the DC error of int1's
*   summing node referred to the input: 2.5*Vos1 plus the DAC's zero-level current (a check of
*   the referral over the samples; no row).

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

* the bias cell's two outputs as ideal 10 uA sources: its beta-multiplier made the operating point
* fail in some mismatch samples; its current only scales the op-amps' gm, not their mismatch
Ib1 vdd ib1 10u
Ib2 vdd ib2 10u

* input: 0.3 V CM through 10 ohm
Vip sp 0 dc 0.3
Vin sn 0 dc 0.3
Rsp sp vinp 10
Rsn sn vinn 10

X1 vinp vinn vgp vgn op on op on rst1 ct2 ct1 ct0 en ib1 vdd1 0 int1
* the DAC's v = 0 path (spice/dac.sp): R_dac, 2 rppd units a side, and the zero switch to V0, here
* an ideal 0.3 V for the DAC's V0 buffer (the DAC cell's latches made the operating point fail)
XRP1 dsp rpm 0 rppd w=1u l=32.07u b=0
XRP2 rpm vgp 0 rppd w=1u l=32.07u b=0
XRN1 dsn rnm 0 rppd w=1u l=32.07u b=0
XRN2 rnm vgn 0 rppd w=1u l=32.07u b=0
XSPZ dsp hi v0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u
XSNZ dsn hi v0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u
Vv0 v0 0 0.3
* the quantizer's DC load: its two resistor sums, copied from spice/quant.sp (qnt_sum); its
* comparators' gates carry no DC and their latches made the operating point fail in some samples
Xqh vinp vinn op on w2p w2n dsp dsn vrefn vrefp sph snh 0 os_qsum
Xql vinp vinn op on w2p w2n dsp dsn vrefp vrefn spl snl 0 os_qsum
.subckt os_qsum ip in w1p w1n w2p w2n dsp dsn tp tn sp sn vss
XRUP ip sp vss rppd w=0.5u l=827.9u b=0
XRW1P w1p sp vss rppd w=0.5u l=196.7u b=0
XRW2P w2p sp vss rppd w=0.5u l=459.9u b=0
XRDP dsp sp vss rppd w=0.5u l=735.9u b=0
XRTP tp sp vss rppd w=0.5u l=1104.0u b=0
XRUN in sn vss rppd w=0.5u l=827.9u b=0
XRW1N w1n sn vss rppd w=0.5u l=196.7u b=0
XRW2N w2n sn vss rppd w=0.5u l=459.9u b=0
XRDN dsn sn vss rppd w=0.5u l=735.9u b=0
XRTN tn sn vss rppd w=0.5u l=1104.0u b=0
.ends os_qsum
X2 op on vg2p vg2n w2p w2n w2p w2n rst2 hold2 ct2 ct1 ct0 en ib2 vdd2 0 int2
* the SAR is left out: on w2 it is capacitors and gates, no DC load, and its latches made the
* operating point fail in some mismatch samples
* the top level's wire loads
XCW1 op 0 cparasitic c=30f
XCW2 on 0 cparasitic c=30f
XCW3 w2p 0 cparasitic c=40f
XCW4 w2n 0 cparasitic c=40f
XCW5 dsp 0 cparasitic c=20f
XCW6 dsn 0 cparasitic c=20f

* DC servos (fixture, ideal; outside the IP)
Gdm 0 dmf op on 1
Rdm dmf 0 1
Gsvp vgp 0 dmf 0 10u
Gsvn 0 vgn dmf 0 10u
Gdm2 0 dmf2 w2p w2n 1
Rdm2 dmf2 0 1
Gsv2p vg2p 0 dmf2 0 10u
Gsv2n 0 vg2n dmf2 0 10u

* operating-point aid: 1e12 ohm from every node (no .nodeset: guesses on the op-amps' inner nodes
* made the operating point fail in some mismatch samples)
.option rshunt=1e12

.control
set num_threads=1
op
let os1 = v(vgn) - v(vgp)
let os2 = v(vg2n) - v(vg2p)
let os1_mv = 1000*os1
let os2_mv = 1000*os2
let l1 = 36.56*os1_mv
let l2 = 2.50*os2_mv
let lt = l1 + l2
let ref1 = 1e6*2*10e-6*v(dmf)*25e3
let w1cm = (v(op) + v(on))/2
let vgcm = (v(vgp) + v(vgn))/2
let vg2cm = (v(vg2p) + v(vg2n))/2
let w2cm = (v(w2p) + v(w2n))/2
let dw1 = 1000*(v(op) - v(on))
echo "opamp1_os_mv = $&os1_mv"
echo "opamp2_os_mv = $&os2_mv"
echo "opamp1_lsb = $&l1"
echo "opamp2_lsb = $&l2"
echo "opamp_conv_os_lsb = $&lt"
echo "int1_node_uv = $&ref1"
echo "w2cm_v = $&w2cm"
echo "vg1cm_v = $&vgcm"
echo "vg2cm_v = $&vg2cm"
echo "w1cm_v = $&w1cm"
let dscm = (v(dsp) + v(dsn))/2
echo "dscm_v = $&dscm"
.endc
.end
