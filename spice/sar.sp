* LOISA sar: 6-bit binary capacitor DAC with top-plate sampling and its own StrongARM.
.subckt sar w2p w2n smp b5 b4 b3 b2 b1 b0 clk sar_q vrefp vrefn en vdd vss
* ---- input gates (en AND x); enb, ena
XIE1 en enb vdd vss ldinv
XIE2 enb ena vdd vss ldinv
XGS smp ena smpb vdd vss ldnand2
XGS2 smpb smpg vdd vss ldinv                  ; smpg = smp AND en
XGS3 smpg smpgb vdd vss ldinv
XG5 b5 ena b5b vdd vss ldnand2                ; b5b = NOT (b5 AND en)
XG5S b5b smpb e5 vdd vss ldnand2              ; e5 = b5 OR smp (MSB in its D = 32 state while sampling)
XG4 b4 ena e4b vdd vss ldnand2
XG4I e4b e4 vdd vss ldinv
XG3 b3 ena e3b vdd vss ldnand2
XG3I e3b e3 vdd vss ldinv
XG2 b2 ena e2b vdd vss ldnand2
XG2I e2b e2 vdd vss ldinv
XG1 b1 ena e1b vdd vss ldnand2
XG1I e1b e1 vdd vss ldinv
XG0 b0 ena e0b vdd vss ldnand2
XG0I e0b e0 vdd vss ldinv
XG5I e5 e5b vdd vss ldinv
* complements for the bottom-plate gates
XG4C e4 e4c vdd vss ldinv
XG3C e3 e3c vdd vss ldinv
XG2C e2 e2c vdd vss ldinv
XG1C e1 e1c vdd vss ldinv
XG0C e0 e0c vdd vss ldinv
* ---- top-plate sampling switches (transmission gates; w2 CM 0.45 V, +-0.3 V a side)
XSP1 w2p smpg tp vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; ~1 kOhm with 0.64 pF: 0.6 ns, settles in T
XSP2 w2p smpgb tp vdd sg13_lv_pmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; PMOS half for the upper swing
XSN1 w2n smpg tn vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XSP1
XSN2 w2n smpgb tn vdd sg13_lv_pmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; as XSP2
* ---- capacitor arrays: unit 2.6u x 2.6u cmim (~10.5 fF); bit k has m = 2^k; one dummy unit a side.
* Bit k = 1 puts its P plate at vrefn and its N plate at vrefp: v(tp) - v(tn) = w2 - (D - 32) * 18.75 mV.
XCP5 tp bp5 cap_cmim w=2.6u l=2.6u m=32          ; MSB, 0.34 pF; m shares one mismatch draw a bit: the code divides the SAR's DNL by 496
XCP4 tp bp4 cap_cmim w=2.6u l=2.6u m=16 ; bit 4: 16 units
XCP3 tp bp3 cap_cmim w=2.6u l=2.6u m=8 ; bit 3: 8 units
XCP2 tp bp2 cap_cmim w=2.6u l=2.6u m=4 ; bit 2: 4 units
XCP1 tp bp1 cap_cmim w=2.6u l=2.6u m=2 ; bit 1: 2 units
XCP0 tp bp0 cap_cmim w=2.6u l=2.6u m=1 ; bit 0 (LSB): 1 unit
XCPD tp vrefn cap_cmim w=2.6u l=2.6u m=1          ; dummy LSB, fixed plate
XCN5 tn bn5 cap_cmim w=2.6u l=2.6u m=32 ; as XCP5
XCN4 tn bn4 cap_cmim w=2.6u l=2.6u m=16 ; as XCP4
XCN3 tn bn3 cap_cmim w=2.6u l=2.6u m=8 ; as XCP3
XCN2 tn bn2 cap_cmim w=2.6u l=2.6u m=4 ; as XCP2
XCN1 tn bn1 cap_cmim w=2.6u l=2.6u m=2 ; as XCP1
XCN0 tn bn0 cap_cmim w=2.6u l=2.6u m=1 ; as XCP0
XCND tn vrefn cap_cmim w=2.6u l=2.6u m=1 ; as XCPD
XCWP tp vss cparasitic c=10f                      ; top-plate routing across the array
XCWN tn vss cparasitic c=10f
* ---- bottom-plate drivers: P plate = e ? vrefn : vrefp ; N plate = e ? vrefp : vrefn
XDP5 e5 e5b bp5 vrefp vrefn vdd vss sar_bsw wn=4u wp=8u     ; MSB, 0.34 pF
XDN5 e5 e5b bn5 vrefn vrefp vdd vss sar_bsw wn=4u wp=8u
XDP4 e4 e4c bp4 vrefp vrefn vdd vss sar_bsw wn=2u wp=4u
XDN4 e4 e4c bn4 vrefn vrefp vdd vss sar_bsw wn=2u wp=4u
XDP3 e3 e3c bp3 vrefp vrefn vdd vss sar_bsw wn=1u wp=2u
XDN3 e3 e3c bn3 vrefn vrefp vdd vss sar_bsw wn=1u wp=2u
XDP2 e2 e2c bp2 vrefp vrefn vdd vss sar_bsw
XDN2 e2 e2c bn2 vrefn vrefp vdd vss sar_bsw
XDP1 e1 e1c bp1 vrefp vrefn vdd vss sar_bsw
XDN1 e1 e1c bn1 vrefn vrefp vdd vss sar_bsw
XDP0 e0 e0c bp0 vrefp vrefn vdd vss sar_bsw
XDN0 e0 e0c bn0 vrefn vrefp vdd vss sar_bsw
* ---- comparator clock: evaluates while clk is low (decision at its falling edge), held in reset with en low
XCK1 clk ckb1 vdd vss ldinv                    ; input gate of clk
XCK2 ckb1 ckrst vdd vss ldinv                  ; ckrst = clk: high = reset phase
XEN ena smpgb enrst vdd vss ldnand2            ; enrst = 1 with en low or while sampling: the comparator rests in reset over the whole
*                                                sampling cycle, so the top plates open on a settled input pair (evaluating in c33, its
*                                                reset edge at c34 raced the switch's opening and left signal-dependent gate charge on them)
XRO ckrst enrst ev vdd vss ldnor2              ; ev = 1: evaluate (clk low, en high, not sampling)
XRI ev rs vdd vss ldinv                        ; rs = 1: reset phase (tail off, outputs low)
* ---- StrongARM, PMOS input (top-plate CM 0.45 V)
XMT t rs vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.28p ad=2.28p ps=12.76u pd=12.76u     ; tail switch, on while evaluating; sized to the pair's current
XM1 xa tp t vdd sg13_lv_pmos w=20u l=0.5u as=7.6p ad=7.6p ps=40.76u pd=40.76u         ; input pair: 10 um^2, so the pair's share of the offset is ~1 mV sigma
XM2 xb tn t vdd sg13_lv_pmos w=20u l=0.5u as=7.6p ad=7.6p ps=40.76u pd=40.76u ; as XM1
XM3 oa ob xa vdd sg13_lv_pmos w=4u l=0.26u as=1.52p ad=1.52p ps=8.76u pd=8.76u        ; PMOS cross pair: 1 um^2, its offset divided by the pair's gain at the decision
XM4 ob oa xb vdd sg13_lv_pmos w=4u l=0.26u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; as XM3
XM5 oa ob vss vss sg13_lv_nmos w=2u l=0.26u as=0.76p ad=0.76p ps=4.76u pd=4.76u       ; NMOS cross pair: 0.5 um^2, half the PMOS width (mobility)
XM6 ob oa vss vss sg13_lv_nmos w=2u l=0.26u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XM5
XR1 oa rs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; reset: outputs low
XR2 ob rs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; as XR1
XR3 xa rs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; reset: inner nodes low
XR4 xb rs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; as XR3
* oa rises when tp < tn; ob rises when tp > tn
* ---- SR latch behind equal inverters (equal loads on oa and ob, no systematic offset):
* set by ob, reset by oa; en low forces sar_q low
XIA oa ia vdd vss ldinv
XIB ob ib vdd vss ldinv
XLA ib qb q vdd vss ldnand2                    ; q = 1 once ob has risen
XLB ia q ena qb vdd vss ldnand3                ; qb = 1 once oa has risen, or with en low
XLO q qo vdd vss ldinv
XLO2 qo sar_q vdd vss ldinv                    ; output buffer to the logic's bridge
.ends sar

* bottom-plate switch: out = e ? a1 : a0, two transmission gates (the references are 0 and 0.6 V,
* so both halves conduct); sized per bit so that R_on * C_bit stays under ~0.5 ns
.subckt sar_bsw e eb out a0 a1 vdd vss wn=0.5u wp=1u
XN0 out eb a0 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.38u} ad={wn*0.38u} ps={2*(wn+0.38u)} pd={2*(wn+0.38u)}   ; wn per bit: R_on*C_bit < 0.5 ns
XP0 out e a0 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.38u} ad={wp*0.38u} ps={2*(wp+0.38u)} pd={2*(wp+0.38u)}   ; wp = 2 wn: equal halves at 0.3 V
XN1 out e a1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.38u} ad={wn*0.38u} ps={2*(wn+0.38u)} pd={2*(wn+0.38u)} ; as XN0 (a1 side)
XP1 out eb a1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.38u} ad={wp*0.38u} ps={2*(wp+0.38u)} pd={2*(wp+0.38u)} ; as XP0 (a1 side)
.ends sar_bsw
