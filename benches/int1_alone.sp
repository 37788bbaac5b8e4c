int1_alone: the first integrator alone (signoff/int1.toml), its differential loop gain with fixture neighbours
* Prints ugf_mhz, pm_deg (and a0_db, cm_ugf_mhz, cm_pm_deg, iop_ua, vocm_v, vgcm_v) by Tian's double
* injection at the break outp-fbp / outn-fbn (benches/loopgain.inc, as int1_stb). int1 is the only
* cell; its neighbours are fixture parts with the loads that the top level (spice/loisa.sp) gives it:
*   - input: R_in from a 0.3 V source through 10 ohm (the converter's input);
*   - DAC at v = 0: R_dac (two strings of 4 rppd units of 1u x 32.07u in parallel, here one rppd of
*     2u x 64.14u: the same resistance, tracking R_in over the corners) from each virtual ground to
*     V0 = 0.3 V;
*   - w1's loads: int2's R2 (100 kOhm) and the two quantizer sums' R_w1 (100 kOhm each) a side, as
*     one 33.3 kOhm fixture resistor to 0.35 V (int1's output CM, where they carry no DC
*     current), plus the top level's 30 fF of wire;
*   - bias: the real bias cell (spice/bias.sp, its schematic included here as a fixture part, as
*     int1_stb takes it): its ib1 into ibias. (Listed as a [[cell]] of signoff/int1.toml with no
*     layout, it made the row a schematic one, which kind "analog" fails.)
* A differential-only DC servo outside the IP sets outp = outn at DC (as int1_stb, open above 1e-9 Hz).

Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Ven en 0 {vdd}
Vr1 rst1 0 0
* ctrim = 3 (nominal)
Vt2 ct2 0 0
Vt1 ct1 0 {vdd}
Vt0 ct0 0 {vdd}
.include $ROOT/spice/bias.sp
Xb en ib1 ib2 vdd 0 bias
Rib2 ib2 0 30k            ; ib2 (int2's bias in the converter) into ~0.3 V, fixture

* input: 0.3 V CM through 10 ohm (AC only in the a0 run)
Vip sp 0 dc 0.3 ac 0
Vin sn 0 dc 0.3 ac 0
Rsp sp vinp 10
Rsn sn vinn 10

X1 vinp vinn vgp vgn op on fp fn rst1 ct2 ct1 ct0 en ib1 vdd1 0 int1

* Tian injection at the break (y = fp/fn, C1 side; x = op/on, op-amp side)
Vtp fp op dc 0 ac 0
Vtn fn on dc 0 ac 0
Itp 0 op dc 0 ac 0
Itn 0 on dc 0 ac 0

* DAC at v = 0: R_dac to V0
V0 v0 0 0.3
XRDP vgp v0 0 rppd w=2u l=64.14u b=0
XRDN vgn v0 0 rppd w=2u l=64.14u b=0
* w1's loads: R2 and two R_w1 a side to the output CM, and wire
Vcm wcm 0 0.35
Rwp op wcm 33.3k
Rwn on wcm 33.3k
Cwp op 0 30f
Cwn on 0 30f

* differential-only DC servo (fixture, ideal; as int1_stb): v(fp,fn) low-passed at 1.6e-10 Hz pulls
* current out of vgp and into vgn (1 mS)
Gdm 0 dmf fp fn 1
Rdm dmf 0 1
Cdm dmf 0 1e9
Gsvp vgp 0 dmf 0 1m
Gsvn 0 vgn dmf 0 1m

* operating-point aids: 1e12 ohm from every node to ground, up to 1000 Newton iterations before
* gmin stepping, and starting guesses
.option rshunt=1e12 itl1=1000
.nodeset v(op)=0.35 v(on)=0.35 v(vgp)=0.3 v(vgn)=0.3
.nodeset v(x1.xoa.xp)=0.45 v(x1.xoa.xn)=0.45 v(x1.xoa.x3p)=0.15 v(x1.xoa.x3n)=0.15 v(x1.xoa.vcmfb)=0.4
.nodeset v(x1.xoa.vcn)=0.5 v(x1.xoa.tail)=0.9 v(x1.xoa.yp)=1.0 v(x1.xoa.yn)=1.0 v(x1.xoa.vcp)=0.55

.control
set num_threads=1
op
let iop = -i(vdd1)*1e6
let vocm = (v(op)+v(on))/2
let vgcm = (v(vgp)+v(vgn))/2
echo "iop_ua = $&iop"
echo "vocm_v = $&vocm"
echo "vgcm_v = $&vgcm"
* no DAC cell here: the loop-gain script's state check has nothing to hold
let dacok = 1
.endc
.include $ROOT/benches/loopgain.inc
.end
