* LOISA dac: three-level resistor DAC with its falling-edge decision latch and V0 buffer.

* ---------------- logic cells (dac_ prefix: one netlist holds every block) ----------------
.subckt dac_inv a y vdd vss wn=0.5u wp=1u
* minimum-length logic inverter; wp = 2 wn balances the edges
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.38u} ad={wp*0.38u} ps={2*(wp+0.38u)} pd={2*(wp+0.38u)} ; wp per instance: wp = 2 wn balances the edges
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.38u} ad={wn*0.38u} ps={2*(wn+0.38u)} pd={2*(wn+0.38u)} ; wn per instance (default 0.5u), minimum length
.ends dac_inv

.subckt dac_nand2 a b y vdd vss k=1
* two-input NAND, series NMOS doubled to match the inverter's pull-down; k scales the widths
XMPA y a vdd vdd sg13_lv_pmos w={k*1u} l=0.13u as={k*0.38p} ad={k*0.38p} ps={2*(k*1u+0.38u)} pd={2*(k*1u+0.38u)} ; parallel PMOS, as the inverter's wp
XMPB y b vdd vdd sg13_lv_pmos w={k*1u} l=0.13u as={k*0.38p} ad={k*0.38p} ps={2*(k*1u+0.38u)} pd={2*(k*1u+0.38u)} ; as XMPA
XMNA y a m vss sg13_lv_nmos w={k*1u} l=0.13u as={k*0.38p} ad={k*0.38p} ps={2*(k*1u+0.38u)} pd={2*(k*1u+0.38u)} ; series NMOS doubled to match the inverter's pull-down
XMNB m b vss vss sg13_lv_nmos w={k*1u} l=0.13u as={k*0.38p} ad={k*0.38p} ps={2*(k*1u+0.38u)} pd={2*(k*1u+0.38u)} ; as XMNA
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

.subckt dac_dff d q qb ck ckb vdd vss
* static master-slave flip-flop, output changes on ck's FALLING edge:
* master transparent while ck = 1, slave while ck = 0; qb is the slave's inner node
XT1 d m1 ck ckb vdd vss dac_tg
XI1 m1 m2 vdd vss dac_inv
XI2 m2 m3 vdd vss dac_inv wn=0.3u wp=0.3u
XT2 m3 m1 ckb ck vdd vss dac_tg
XT3 m2 qb ckb ck vdd vss dac_tg
XI3 qb q vdd vss dac_inv
XI4 q s3 vdd vss dac_inv wn=0.3u wp=0.3u
XT4 s3 qb ck ckb vdd vss dac_tg
.ends dac_dff

* ---------------- the DAC ----------------
.subckt dac q_hi q_lo dac_zero clk vrefp vrefn vgp vgn dsp dsn up dn en vdd vss
* input gates: every digital input is ANDed with en (en = 0 forces v = 0 and a still clock)
XGC clk en ckn vdd vss dac_nand2
XGCB ckn ck vdd vss dac_inv wn=1u wp=2u
XGCC ck ckb vdd vss dac_inv wn=1u wp=2u
XENB en enb vdd vss dac_inv
XGH q_hi en hin vdd vss dac_nand2
XGL q_lo en lon vdd vss dac_nand2
XGHB hin hi vdd vss dac_inv
* next state, one-hot, decoded before the clock edge: up_d = q_hi & !dac_zero,
* dn_d = q_lo & !q_hi & !dac_zero (q_hi wins: the two reference pairs never close together),
* z_d = neither
XDU hin dac_zero upd vdd vss dac_nor2
XDD lon dac_zero hi dnd vdd vss dac_nor3
XDZ upd dnd zd vdd vss dac_nor2
* one flip-flop a state, all on the same clock edge, each with the same loads, so every switch
* of every transition moves at the same delay after the edge
XFU upd upq upqb ck ckb vdd vss dac_dff
XFD dnd dnq dnqb ck ckb vdd vss dac_dff
XFZ zd zq zqb ck ckb vdd vss dac_dff
* outputs to the logic, gated by en (the flip-flops' state is unknown while en = 0)
XOU upq en upn vdd vss dac_nand2 k=3
XOD dnq en dnn vdd vss dac_nand2 k=3
XOZ zq en zn vdd vss dac_nand2 k=3
XOU2 upn up vdd vss dac_inv wn=1u wp=2u
XOD2 dnn dn vdd vss dac_inv wn=1u wp=2u
XOZ2 zn zo vdd vss dac_inv wn=1u wp=2u
* switch drivers: five three-stage chains from the flip-flops (NAND(q, en) for the PMOS gates,
* low = on; NOR(qb, enb) for the NMOS gates, high = on: en low opens every switch), each ending
* on a PMOS gate load (the 480 um vrefp switch, or a dummy of it on vdd, sized for its own C(V)), so
* the gate edges of every kind of transition have about the same shape. The final stages' P/N
* ratios are unequal on purpose: the reference switches open fast and close slowly (break before
* make); the V0 chain's pull-up (186 um, also pz2's load, so it times g_z's fall) and weak
* pull-down (11 um) close and open V0 where transitions to and from zero move the same charge as
* one between +1 and -1 (set with benches/dac_step.sp at tt, with the V0 boosters; slow and fast
* checked)
XCU1 upqb enb cu1 vdd vss dac_nor2 k=3
XCD1 dnqb enb cd1 vdd vss dac_nor2 k=3
XCZ1 zqb enb cz1 vdd vss dac_nor2 k=3
XNU2 upn nu2 vddh2 vss dac_inv wn=12u wp=24u
XNU3 nu2 g_upn vdd vssf dac_inv wn=18u wp=238u
XND2 dnn nd2 vddh2 vss dac_inv wn=12u wp=24u
XND3 nd2 g_dnn vdd vssf dac_inv wn=18u wp=238u
XPU2 cu1 pu2 vdd vssf dac_inv wn=12u wp=24u
XPU3 pu2 g_up vddh vss dac_inv wn=68u wp=76u ; 76 um pull-up: closes the vrefn switch in step with the vrefp switches; 68 um pull-down: opens it where a transition to zero matches +1 <-> -1 (dac_step)
XPD2 cd1 pd2 vdd vssf dac_inv wn=12u wp=24u
XPD3 pd2 g_dn vddh vss dac_inv wn=68u wp=76u ; as XPU3
XPZ2 cz1 pz2 vdd vssf dac_inv wn=12u wp=24u
XPZ3 pz2 g_z vddh vss dac_inv wn=11u wp=186u ; V0 chain: see the drivers note above
XHD2 vddh2 enb vdd vdd sg13_lv_pmos w=240u l=0.13u ng=24 as=91.2p ad=91.2p ps=504u pd=504u ; as XHD, for the two stage-2 pull-ups that are off with en low
XFT vssf en vss vss sg13_lv_nmos w=96u l=0.13u ng=8 as=36.48p ad=36.48p ps=198.08u pd=198.08u ; footer of the driver pull-downs that are off with en low: 96 um (not wider) so their leakage lifts vssf and the stack cuts it (pd 1.80 uA at fast, 2.02 with 480 um)
XHD vddh enb vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48 as=182.4p ad=182.4p ps=1008u pd=1008u ; header of the NMOS-gate drivers: their wide pull-ups are off with en low, and the stack keeps them from leaking (0.5 uA at fast without it); ~5 ohm, one edge at a time (one-hot)
XDMU vdd g_up vdd vdd sg13_lv_pmos w=360u l=0.13u ng=36 as=136.8p ad=136.8p ps=756u pd=756u ; dummy gate load, channel and well on vdd: 360 um matches the NMOS gates' edges to the PMOS gates' (dac_step), as its C(V) on vdd is not the vrefp switch's
XDMD vdd g_dn vdd vdd sg13_lv_pmos w=360u l=0.13u ng=36 as=136.8p ad=136.8p ps=756u pd=756u ; as XDMU
XDMZ vdd g_z vdd vdd sg13_lv_pmos w=360u l=0.13u ng=36 as=136.8p ad=136.8p ps=756u pd=756u ; as XDMU
* V0 booster drive: g_zb = NOR(zn, zn delayed), zn = NAND(zq, en) (low in the zero state): rises
* ~0.8 ns after g_z (tt), when the transition is over, and falls with zn, ~0.1 ns before g_z, so
* the boosters take no part in an edge (the transitions keep the 10 um switches' timing); off with
* en low (zn high)
XZB1 zn zb1 vdd vss dac_inv ; delay chain, minimum input load on zn
XZB2 zb1 zb2 vdd vss dac_inv_slow ; L = 1 um stages set the ~0.8 ns delay
XZB3 zb2 zb3 vdd vss dac_inv_slow ; as XZB2
XZB4 zb3 znd vdd vss dac_inv ; restores the edge for the NOR
XZBN zn znd g_zb vdd vss dac_nor2 k=8 ; k=8: 4 um pull-downs open the boosters (~0.1 pF of gate) ahead of g_z
* --- P side switches ---
* to vrefn (v=+1): NMOS, Vgs = vdd: 20 um gives ~30 ohm, 2 mOhm/ppm of the level
XSPN dsp g_up vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=7.6p ad=7.6p ps=48u pd=48u ; to vrefn, Vgs = vdd: 20 um gives ~30 ohm, 2 mOhm/ppm of the level
* to vrefp (v=-1): PMOS with its n-well at vrefp (no body effect: Vsg = 0.6 V only), gate
* low when on. Its overdrive is only ~0.13 V, so its on-resistance mismatch is large per ohm:
* 480 um (~19 ohm at tt, dac_lin) keeps its share of the zero-level error small (sigma of R_on falls as
* W^-1.5).
XSPP dsp g_dnn vrefp vrefp sg13_lv_pmos w=480u l=0.13u ng=48 as=182.4p ad=182.4p ps=1008u pd=1008u ; to vrefp: 480 um (~19 ohm at tt, dac_lin) keeps its R_on mismatch share of the zero-level error small
* to V0 (v=0): NMOS, Vgs = vdd - 0.3 V
XSPZ dsp g_z v0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; to V0, Vgs = vdd - 0.3 V: half the vrefn switch; it makes the transition (its edge is matched to the reference switches')
XSPB dsp g_zb v0 vss sg13_lv_nmos w=26u l=0.13u ng=4 as=9.88p ad=9.88p ps=58.16u pd=58.16u ; V0 booster, closes ~0.8 ns after g_z: with XSPZ ~34 ohm settled, about the +-1 paths' mean (with 10 ohm reference sources), and 8x less R_on mismatch than XSPZ alone
* --- N side switches (mirror image) ---
XSNP dsn g_upn vrefp vrefp sg13_lv_pmos w=480u l=0.13u ng=48 as=182.4p ad=182.4p ps=1008u pd=1008u ; as XSPP
XSNN dsn g_dn vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=7.6p ad=7.6p ps=48u pd=48u ; as XSPN
XSNZ dsn g_z v0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; as XSPZ
XSNB dsn g_zb v0 vss sg13_lv_nmos w=26u l=0.13u ng=4 as=9.88p ad=9.88p ps=58.16u pd=58.16u ; as XSPB
* --- R_dac: 8 units a side, two parallel strings of 4 (= 2 units in series, the ratio to R_in's 3
* units kept on one unit), each unit its own instance (own mismatch draw): 4x the area of 2 units
* halves the P/N mismatch that turns the zero state's common-mode current into a differential error
XRP1 dsp rpa1 vss rppd w=1u l=32.07u b=0 ; R_dac string a, unit 1 of 4: l shortened from 32.16u for the switches' on-resistance
XRP2 rpa1 rpa2 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRP3 rpa2 rpa3 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRP4 rpa3 vgp vss rppd w=1u l=32.07u b=0 ; as XRP1: R_in/R_dac = 1.5 with switches
XRP5 dsp rpb1 vss rppd w=1u l=32.07u b=0 ; R_dac string b, in parallel with a: as XRP1
XRP6 rpb1 rpb2 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRP7 rpb2 rpb3 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRP8 rpb3 vgp vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN1 dsn rna1 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN2 rna1 rna2 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN3 rna2 rna3 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN4 rna3 vgn vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN5 dsn rnb1 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN6 rnb1 rnb2 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN7 rnb2 rnb3 vss rppd w=1u l=32.07u b=0 ; as XRP1
XRN8 rnb3 vgn vss rppd w=1u l=32.07u b=0 ; as XRP1
* --- V0: a matched rppd divider (the references' midpoint, unloaded) and a buffer that holds V0
* there while the two R_dac draw common-mode current from it (virtual grounds away from 0.3 V)
XMVP vrefp enb v0t vrefp sg13_lv_pmos w=240u l=0.13u ng=24 as=91.2p ad=91.2p ps=504u pd=504u ; cuts the divider at VREFP too with en low (gate 0.72 V above its source: no leak; XMV0 alone leaked 85 nA at fast/105 C, counted at VREFP and VREFN); 240 um: ~40 ohm at tt, ~100 at slow, about XMV0's, so V0 stays within 0.3 mV of the midpoint
XRV1 v0t v1a vss rppd w=1u l=32.16u b=0 ; V0 divider unit (the 8.333 kOhm unit), matched 2 + 2
XRV2 v1a v0r vss rppd w=1u l=32.16u b=0 ; as XRV1
XRV3 v0r v1b vss rppd w=1u l=32.16u b=0 ; as XRV1
XRV4 v1b v0s vss rppd w=1u l=32.16u b=0 ; as XRV1
XMV0 v0s en vrefn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; cuts the divider with en low; ~35 ohm, 0.3 mV on V0's reference
XCVR v0r vrefn cap_cmim w=12u l=12u ; 0.22 pF: filters the reference (2 ns with the divider)
XBV v0r v0 en enb vdd vss dac_v0buf
XCV0 v0 vrefn cap_cmim w=36.5u l=36.5u ; 2 pF: takes the switches' charge kicks, the buffer's load pole
* wire loads: the switched nodes run to int1 and quant
XCP1 dsp vss cparasitic c=20f
XCP2 dsn vss cparasitic c=20f
.ends dac


.subckt dac_inv_slow a y vdd vss
* slow inverter for the booster's delay: L = 1 um, 0.5 um wide
XMP y a vdd vdd sg13_lv_pmos w=1u l=1u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; L = 1 um: slow on purpose (delay), wp = 2 wn
XMN y a vss vss sg13_lv_nmos w=0.5u l=1u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; L = 1 um: slow on purpose (delay)
.ends dac_inv_slow

.subckt dac_nor2 a b y vdd vss k=1
* two-input NOR, series PMOS doubled; k scales the widths
XMPA y a m vdd sg13_lv_pmos w={k*2u} l=0.13u as={k*0.76p} ad={k*0.76p} ps={2*(k*2u+0.38u)} pd={2*(k*2u+0.38u)} ; series PMOS doubled (2x the inverter's wp)
XMPB m b vdd vdd sg13_lv_pmos w={k*2u} l=0.13u as={k*0.76p} ad={k*0.76p} ps={2*(k*2u+0.38u)} pd={2*(k*2u+0.38u)} ; as XMPA
XMNA y a vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.19p} ad={k*0.19p} ps={2*(k*0.5u+0.38u)} pd={2*(k*0.5u+0.38u)} ; parallel NMOS, as the inverter's wn
XMNB y b vss vss sg13_lv_nmos w={k*0.5u} l=0.13u as={k*0.19p} ad={k*0.19p} ps={2*(k*0.5u+0.38u)} pd={2*(k*0.5u+0.38u)} ; as XMNA
.ends dac_nor2

.subckt dac_v0buf v0r v0 en enb vdd vss
* unity-gain buffer for V0: PMOS-input two-stage Miller op-amp (input at 0.3 V), NMOS output stage
* (sinks the common-mode current that virtual grounds above 0.3 V push into V0)
XMRD pb pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; bias diode, 2.5 uA unit
XRRB pb rb vss rhigh w=0.5u l=100u b=0 ; ~280 kOhm: (vdd - Vsg)/R ~2.5 uA
XMRS rb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; cuts the bias with en low
XMRC pb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; PMOS gates to vdd with en low
XMT tl pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; tail, one unit: 2.5 uA
XM1 d1 v0 tl tl sg13_lv_pmos w=8u l=2u as=3.04p ad=3.04p ps=16.76u pd=16.76u ; pair, weak inversion; bulk on source for headroom at slow; 16 um^2 for offset
XM2 d2 v0r tl tl sg13_lv_pmos w=8u l=2u as=3.04p ad=3.04p ps=16.76u pd=16.76u ; as XM1
XM3 d1 d1 vss vss sg13_lv_nmos w=1u l=1u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; mirror diode, 1.25 uA
XM4 d2 d1 vss vss sg13_lv_nmos w=1u l=1u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XM3
XM5 v0 d2 vss vss sg13_lv_nmos w=8u l=1u as=3.04p ad=3.04p ps=17.52u pd=17.52u ; output sink, 8x the mirror unit at 10 uA: same Vgs, no systematic offset
XM6 v0 pb vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; output source, 4 units: 10 uA
XCC cc d2 cap_cmim w=25.8u l=25.8u ; Cc 1 pF: unity-gain bandwidth ~6 MHz, a third of the output pole (gm of XM5 over 2 pF)
XRZ v0 cc vss rppd w=1u l=19u b=0 ; ~5 kOhm ~ 1/gm of XM5: moves the right-half-plane zero away
XMDC d2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; output stage off with en low
.ends dac_v0buf
