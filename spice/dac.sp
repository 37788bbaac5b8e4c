* LOISA dac: 3-level resistor DAC with its falling-edge decision latch (first cut, schematic).
* Ports: q_hi q_lo dac_zero clk vrefp vrefn vgp vgn dsp dsn up dn en vdd vss
*  - latch on clk's FALLING edge takes up_d = q_hi & !dac_zero, dn_d = q_lo & !dac_zero (F7:
*    dac_zero is a synchronous input of this latch); up = v(+1), dn = v(-1) to the logic.
*  - v=+1: dsp=vrefn, dsn=vrefp; v=0: both at V0; v=-1: dsp=vrefp, dsn=vrefn.
*  - R_dac = 2 rppd units (w=1u) in series from dsp to vgp and dsn to vgn, each unit shortened
*    so that 2 units + the mean on-resistance of the vrefn and vrefp switches = 2 x 8.333 kOhm
*    at tt (R_in = 3 x 8.333 kOhm in int1: R_in/R_dac = 1.5 with switches).
*  - V0 = (vrefp+vrefn)/2 from a matched rppd divider (2+2 units), cut at its vrefn end
*    when en = 0, decoupled by a cmim so the switched nodes' kicks settle fast.
*  - en = 0: clock gated low, up = dn = 0, every DAC switch open, divider cut.
* rppd: 257 ohm/um of length at w=1u plus ~69 ohm of heads (tt, measured): unit 8.333 kOhm is
* l = 32.16u (int1 uses the same). The DAC units are l = 32.07u: 2 x 23 ohm taken off for the switches' mean
* on-resistance (the vrefn NMOS and the vrefp PMOS), tuned in simulation so the level is right at tt.

* ---------------- logic cells (dac_ prefix: one netlist holds every block) ----------------
.subckt dac_inv a y vdd vss wn=0.5u wp=1u
* minimum-length logic inverter; wp = 2 wn balances the edges
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.38u} ad={wp*0.38u} ps={2*(wp+0.38u)} pd={2*(wp+0.38u)} ; wp per instance: wp = 2 wn balances the edges
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.38u} ad={wn*0.38u} ps={2*(wn+0.38u)} pd={2*(wn+0.38u)} ; wn per instance (default 0.5u), minimum length
.ends dac_inv

.subckt dac_nand2 a b y vdd vss
* two-input NAND, series NMOS doubled to match the inverter's pull-down
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; parallel PMOS, as the inverter's wp
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMPA
XMNA y a m vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; series NMOS doubled to match the inverter's pull-down
XMNB m b vss vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMNA
.ends dac_nand2

.subckt dac_nor3 a b c y vdd vss
* three-input NOR: zero-state decode (en & !up & !dn); series PMOS tripled
XMPA y a m1 vdd sg13_lv_pmos w=3u l=0.13u as=1.14p ad=1.14p ps=6.76u pd=6.76u ; series PMOS tripled (3x the inverter's wp)
XMPB m1 b m2 vdd sg13_lv_pmos w=3u l=0.13u as=1.14p ad=1.14p ps=6.76u pd=6.76u ; as XMPA
XMPC m2 c vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.14p ad=1.14p ps=6.76u pd=6.76u ; as XMPA
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; parallel NMOS, as the inverter's wn
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XMNA
XMNC y c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XMNA
.ends dac_nor3

.subckt dac_tg a b en enb vdd vss
* minimum transmission gate for the flip-flop
XMN a en b vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; minimum transmission gate for the flip-flop
XMP a enb b vdd sg13_lv_pmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XMN
.ends dac_tg

.subckt dac_dff d q ck ckb vdd vss
* static master-slave flip-flop, output changes on ck's FALLING edge:
* master transparent while ck = 1, slave while ck = 0
XT1 d m1 ck ckb vdd vss dac_tg
XI1 m1 m2 vdd vss dac_inv
XI2 m2 m3 vdd vss dac_inv wn=0.3u wp=0.3u
XT2 m3 m1 ckb ck vdd vss dac_tg
XT3 m2 s1 ckb ck vdd vss dac_tg
XI3 s1 q vdd vss dac_inv
XI4 q s3 vdd vss dac_inv wn=0.3u wp=0.3u
XT4 s3 s1 ck ckb vdd vss dac_tg
.ends dac_dff

* ---------------- the DAC ----------------
.subckt dac q_hi q_lo dac_zero clk vrefp vrefn vgp vgn dsp dsn up dn en vdd vss
* input gates: every digital input is ANDed with en (en = 0 forces v = 0 and a still clock)
XGC clk en ckn vdd vss dac_nand2
XGCB ckn ck vdd vss dac_inv wn=1u wp=2u
XGCC ck ckb vdd vss dac_inv wn=1u wp=2u
XGZ dac_zero dzi vdd vss dac_inv
XGH q_hi en hin vdd vss dac_nand2
XGL q_lo en lon vdd vss dac_nand2
* data: up_d = q_hi & !dac_zero = NOR(!q_hi, dac_zero); same for dn
XDU hin dac_zero upd vdd vss dac_nor2
XDD lon dac_zero dnd vdd vss dac_nor2
XFU upd upq ck ckb vdd vss dac_dff
XFD dnd dnq ck ckb vdd vss dac_dff
* outputs gated by en (the flip-flops' state is unknown while en = 0)
XOU upq en upn vdd vss dac_nand2
XOD dnq en dnn vdd vss dac_nand2
XOU2 upn up vdd vss dac_inv wn=1u wp=2u
XOD2 dnn dn vdd vss dac_inv wn=1u wp=2u
* zero state and break-before-make: the V0 switches close only after both reference switch
* pairs are open (their last gates g_upn, g_dnn high), and a reference pair closes only after
* the V0 switches are open (g_zn high); without this, vrefp and vrefn were briefly shorted
* through V0 at each transition and V0 jumped by 40 mV (slow corner, first run)
XENB en enb vdd vss dac_inv
XZ up dn enb zpre vdd vss dac_nor3
XZN zpre g_upn g_dnn a_z1 vdd vss dac_nand3
XBZ2 a_z1 g_z vdd vss dac_inv wn=1u wp=2u
XBZ3 g_z g_zn vdd vss dac_inv wn=1u wp=2u
* switch drivers: identical chains for up and dn so the P and N sides switch together
* (skew <= 20 ps); the 8u/16u stage drives the 480 um PMOS gate,
* and the NMOS gates follow it through one fast inverter, so the vrefp and vrefn switches of the
* two sides turn near the same instant (the PMOS gate's slow edge sets both)
XBU1 up g_zn a_u1 vdd vss dac_nand2
XBU2 a_u1 b_u2 vdd vss dac_inv wn=4u wp=8u
XBU3 b_u2 g_upn vdd vss dac_inv wn=8u wp=16u
XBU4 g_upn g_up vdd vss dac_inv wn=4u wp=8u
XBD1 dn g_zn a_d1 vdd vss dac_nand2
XBD2 a_d1 b_d2 vdd vss dac_inv wn=4u wp=8u
XBD3 b_d2 g_dnn vdd vss dac_inv wn=8u wp=16u
XBD4 g_dnn g_dn vdd vss dac_inv wn=4u wp=8u
* --- P side switches ---
* to vrefn (v=+1): NMOS, Vgs = vdd: 20 um gives ~30 ohm, 2 mOhm/ppm of the level
XSPN dsp g_up vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=7.6p ad=7.6p ps=48u pd=48u ; to vrefn, Vgs = vdd: 20 um gives ~30 ohm, 2 mOhm/ppm of the level
* to vrefp (v=-1): PMOS with its n-well at vrefp (no body effect: Vsg = 0.6 V only), gate
* low when on. Its overdrive is only ~0.13 V, so its on-resistance mismatch is large per ohm:
* 480 um (~35 ohm at tt) keeps its share of the zero-level error small (sigma of R_on falls as
* W^-1.5). A parallel NMOS (Vgs = 0.6 V, body-biased) was tried and dropped: same problem, worse.
XSPP dsp g_dnn vrefp vrefp sg13_lv_pmos w=480u l=0.13u ng=48 as=182.4p ad=182.4p ps=1008u pd=1008u ; to vrefp: 480 um (~35 ohm at tt) keeps its R_on mismatch share of the zero-level error small
* to V0 (v=0): NMOS, Vgs = vdd - 0.3 V
XSPZ dsp g_z v0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; to V0, Vgs = vdd - 0.3 V: half the vrefn switch
* --- N side switches (mirror image) ---
XSNP dsn g_upn vrefp vrefp sg13_lv_pmos w=480u l=0.13u ng=48 as=182.4p ad=182.4p ps=1008u pd=1008u ; as XSPP
XSNN dsn g_dn vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=7.6p ad=7.6p ps=48u pd=48u ; as XSPN
XSNZ dsn g_z v0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; as XSPZ
* --- R_dac: 2 units a side, each its own instance (own mismatch draw) ---
XRP1 dsp rpm vss rppd w=1u l=32.07u b=0 ; R_dac unit 1 of 2: l shortened from 32.16u for the switches' on-resistance
XRP2 rpm vgp vss rppd w=1u l=32.07u b=0 ; R_dac unit 2 of 2: R_in/R_dac = 1.5 with switches
XRN1 dsn rnm vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN2 rnm vgn vss rppd w=1u l=32.07u b=0 ; as XRP2
* --- V0 divider: 2 + 2 units (33 kOhm, 18 uA from vrefp), common-centroid in layout ---
XRV1 vrefp v1a vss rppd w=1u l=32.16u b=0 ; V0 divider unit (the 8.333 kOhm unit), matched 2 + 2
XRV2 v1a v0 vss rppd w=1u l=32.16u b=0 ; as XRV1
XRV3 v0 v1b vss rppd w=1u l=32.16u b=0 ; as XRV1
XRV4 v1b v0s vss rppd w=1u l=32.16u b=0 ; as XRV1
* cut at the vrefn end when en = 0 (V0 then floats up to vrefp, no current); its on-resistance (a few hundred ohm, in the lower half only) was not measured
XMV0 v0s en vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; cuts the V0 divider at its vrefn end with en = 0
* V0 decoupling: 1 pF (667 um^2 cmim) against vrefn; with the divider's 8.3 kOhm Thevenin
* resistance, 8 ns. Measured (scratch, ideal 0.3 V virtual grounds, tt): on a -1 -> 0
* transition V0 kicks to 0.415 V (0.361 V with the earlier 160 um PMOS): the PMOS's gate charge
* lands on dsp while all its switches are open. Common-mode to dsp/dsn; OPEN: needs a dummy
* (half-size, opposite edge) on dsp/dsn or a shorter open gap.
* Known limit: the divider's 8.3 kOhm also carries the DAC's common-mode current in the v = 0
* state when the virtual grounds are not at 0.3 V (int1 in reset: 0.35 V), which moves V0 to
* ~0.325 V and turns R_dac's P/N mismatch into zero-level error (see dac_lin).
XCV0 v0 vrefn cap_cmim w=25.8u l=25.8u ; 1 pF (667 um^2) V0 decoupling: 8 ns with the divider's 8.3 kOhm
* wire loads: the switched nodes run to int1 and quant
XCP1 dsp vss cparasitic c=20f
XCP2 dsn vss cparasitic c=20f
.ends dac

.subckt dac_nand3 a b c y vdd vss
* three-input NAND, series NMOS tripled
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; parallel PMOS, as the inverter's wp
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMPA
XMNA y a m1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.57p ad=0.57p ps=3.76u pd=3.76u ; series NMOS tripled (3x the inverter's wn)
XMNB m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.57p ad=0.57p ps=3.76u pd=3.76u ; as XMNA
XMNC m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.57p ad=0.57p ps=3.76u pd=3.76u ; as XMNA
.ends dac_nand3

.subckt dac_nor2 a b y vdd vss
* two-input NOR, series PMOS doubled
XMPA y a m vdd sg13_lv_pmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; series PMOS doubled (2x the inverter's wp)
XMPB m b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XMPA
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; parallel NMOS, as the inverter's wn
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XMNA
.ends dac_nor2
