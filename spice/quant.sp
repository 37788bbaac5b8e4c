* LOISA quant: feedforward resistor sum and two StrongARMs, the three-level quantizer.

.subckt qnt_inv a y vdd vss wn=0.5u wp=1u
* minimum-length inverter
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.38u} ad={wp*0.38u} ps={2*(wp+0.38u)} pd={2*(wp+0.38u)} ; wp per instance (default 1u = 2 wn), minimum length
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.38u} ad={wn*0.38u} ps={2*(wn+0.38u)} pd={2*(wn+0.38u)} ; wn per instance (default 0.5u), minimum length
.ends qnt_inv

.subckt qnt_nand2 a b y vdd vss
* input gate: clk AND en (inverted)
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; parallel PMOS, as the inverter's wp
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMPA
XMNA y a m vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; series NMOS, 2x the inverter's wn
XMNB m b vss vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMNA
.ends qnt_nand2


.subckt qnt_sa inm inp op on ckb vdd vss
* PMOS-input StrongARM. Evaluates while ckb is low (clk high); op rises when v(inm) < v(inp).
* reset (ckb high): op, on, xm, xp pulled to vss; tail off, so no static current.
XMT t ckb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.28p ad=2.28p ps=12.76u pd=12.76u   ; tail switch
XM1 xm inm t vdd sg13_lv_pmos w=12u l=0.5u as=4.56p ad=4.56p ps=24.76u pd=24.76u    ; input pair: 6 um^2 (2.8 um^2 read 20 mV 3 sigma at the sum with the real DAC as quant_dec's fixture, against 20)
XM2 xp inp t vdd sg13_lv_pmos w=12u l=0.5u as=4.56p ad=4.56p ps=24.76u pd=24.76u ; as XM1
XM3 op on xm vdd sg13_lv_pmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u     ; PMOS cross pair
XM4 on op xp vdd sg13_lv_pmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XM3
XM5 op on vss vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u     ; NMOS cross pair
XM6 on op vss vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XM5
XR1 op ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u  ; reset switches
XR2 on ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XR1
XR3 xm ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XR1
XR4 xp ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XR1
.ends qnt_sa

.subckt qnt_srl s r q en vdd vss
* SR latch behind an inverter on each StrongARM output. The inverters' outputs are both high at
* every decision's start, so the StrongARM sees the same load whatever the latch holds (a NOR
* latch driven directly gives hysteresis toward the held state).
* NAND latch with active-low inputs; en = 0 forces q = 0 (qb high, sb high in reset).
XIS s sb vdd vss qnt_inv
XIR r rb vdd vss qnt_inv
XN1 sb qb vdd q0 vdd vss qnt_nand3        ; q0 = NOT(sb AND qb): set when sb falls
XN2 rb q0 en qb vdd vss qnt_nand3         ; qb = NOT(rb AND q0 AND en)
XB1 q0 qx vdd vss qnt_inv
XB2 qx q vdd vss qnt_inv wn=1u wp=2u
.ends qnt_srl

.subckt qnt_nand3 a b c y vdd vss
* three-input NAND (both latch halves alike: equal loads)
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; parallel PMOS, as the inverter's wp
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMPA
XMNA y a m1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.57p ad=0.57p ps=3.76u pd=3.76u ; series NMOS, 3x the inverter's wn
XMNB m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.57p ad=0.57p ps=3.76u pd=3.76u ; as XMNA
XMNC m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.57p ad=0.57p ps=3.76u pd=3.76u ; as XMNA
.ends qnt_nand3

.subckt qnt_tgu a b en enb nw vss
* switch of one sum resistor at its driving end (0 to 0.6 V): NMOS for the low half, PMOS with its n-well
* on VREFP (no body effect at 0.6 V, never forward-biased) for the high half; at most ~6 kOhm at
* slow/-40 C (1.4 % of R_u, 1.6 % of R_d: quantizer coefficients, which the loop tolerates); off with en low
XMN a en b vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; 2 um: ~0.4-5 kOhm below 0.45 V; off it leaks ~9 nA at fast/105 C (Vgs = 0, 0.6 V across)
XMP a enb b nw sg13_lv_pmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; 4 um: ~6 kOhm at 0.6 V, slow/-40 C; off, its gate is 0.72 V above its well and the pin
.ends qnt_tgu

.subckt qnt_sum ip in w1p w1n w2p w2n dsp dsn tp tn sp sn vss
* one resistor sum: P side from ip, w1p, w2p, dsp and threshold tp; N side mirrored.
* y = u + 1.5 x1 + 0.75 x2 - 0.75 v (u = vin/0.9 V, x1 = w1/0.321 V, x2 = w2/0.375 V, dsp - dsn =
* -0.6 V v) sets G_u : G_w1 : G_w2 : G_d = 1/0.9 : 1.5/0.321 : 0.75/0.375 : 0.75/0.6; the threshold
* G_t = 0.75 G_u puts half a level across the sum (0.6 V G_t = 0.5 * 0.9 V G_u), a ratio of rppd.
* rppd w=0.5u: 507.8 ohm/um + 141 ohm of heads (tt).
XRUP ip sp vss rppd w=0.5u l=827.9u b=0       ; R_u = 420.6 k
XRW1P w1p sp vss rppd w=0.5u l=196.7u b=0     ; R_w1 = 100.0 k
XRW2P w2p sp vss rppd w=0.5u l=459.9u b=0     ; R_w2 = 233.7 k
XRDP dsp sp vss rppd w=0.5u l=735.9u b=0      ; R_d = 373.8 k
XRTP tp sp vss rppd w=0.5u l=1104.0u b=0      ; R_t = 560.7 k (half a level)
XRUN in sn vss rppd w=0.5u l=827.9u b=0 ; as XRUP
XRW1N w1n sn vss rppd w=0.5u l=196.7u b=0 ; as XRW1P
XRW2N w2n sn vss rppd w=0.5u l=459.9u b=0 ; as XRW2P
XRDN dsn sn vss rppd w=0.5u l=735.9u b=0 ; as XRDP
XRTN tn sn vss rppd w=0.5u l=1104.0u b=0 ; as XRTP
.ends qnt_sum

.subckt quant vinp vinn w1p w1n w2p w2n dsp dsn clk q_hi q_lo en vrefp vrefn vdd vss
* PMOS-input StrongARMs: the sums' CM is ~0.38 V, too low for an NMOS pair at slow. The sums are
* passive and draw no vdd current; en = 0 stops the clock (no static current) and forces q low.
* input gates: ckb = NAND(clk, en) (low = evaluate), buffered to the two comparators
XGC clk en ckn vdd vss qnt_nand2
XGC2 ckn ckx vdd vss qnt_inv wn=1u wp=2u
XGC3 ckx ckb vdd vss qnt_inv wn=2u wp=4u
* power-down: with en low the sums are opened at the nodes that can drive them (the inputs, VREFP, and
* the DAC nodes, which reach the input through R_dac and R_in once int1's reset is open), not clamped:
* otherwise VINP reaches vss through R_u and int1's outputs (pulled to vss with en low), 1.3 uA a sum at
* +full scale, and VREFP through R_t, 1 uA a sum (pd, fast/105 C). One switch per resistor, so the HI and
* LO sums share no node. VREFN, w1 and w2 need none: they sit at vss with en low.
XEN en enq vdd vss qnt_inv
XUHP vinp uhp en enq vrefp vss qnt_tgu
XUHN vinn uhn en enq vrefp vss qnt_tgu
XULP vinp ulp en enq vrefp vss qnt_tgu
XULN vinn uln en enq vrefp vss qnt_tgu
XDHP dsp dhp en enq vrefp vss qnt_tgu
XDHN dsn dhn en enq vrefp vss qnt_tgu
XDLP dsp dlp en enq vrefp vss qnt_tgu
XDLN dsn dln en enq vrefp vss qnt_tgu
XTH thn enq vrefp vrefp sg13_lv_pmos w=8u l=0.13u as=3.04p ad=3.04p ps=16.76u pd=16.76u ; R_t's switch at VREFP, n-well on VREFP: Vsg = 0.6 V on, -0.72 V off (no leak); 8 um: ~3 kOhm at slow/-40 C, 0.5 % of R_t (0.25 mV of threshold)
XTL tlp enq vrefp vrefp sg13_lv_pmos w=8u l=0.13u as=3.04p ad=3.04p ps=16.76u pd=16.76u ; as XTH, the LO sum's
* sums
XSH uhp uhn w1p w1n w2p w2n dhp dhn vrefn thn sph snh vss qnt_sum
XSL ulp uln w1p w1n w2p w2n dlp dln tlp vrefn spl snl vss qnt_sum
* HI: P node to vrefn, N node to vrefp through R_t; op_h rises when snh < sph, i.e. y > +1/2
XCH snh sph oph onh ckb vdd vss qnt_sa
* LO: P node to vrefp, N node to vrefn through R_t; op_l rises when spl < snl, i.e. y < -1/2
XCL spl snl opl onl ckb vdd vss qnt_sa
XLH oph onh q_hi en vdd vss qnt_srl
XLL opl onl q_lo en vdd vss qnt_srl
.ends quant
