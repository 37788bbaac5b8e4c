* LOISA int1: first integrator: R_in, C1 with its trim bank, reset switches, op-amp 1.
.subckt int1 vinp vinn vgp vgn outp outn fbp fbn rst ctrim2 ctrim1 ctrim0 en ibias vdd vss

* ---------------- input gates (vdd, always on; minimum-length, leak little when static). With en = 0
* they force the reset switches OPEN (R_in's path to the outputs, pulled to vss, is cut at the virtual
* ground: only the off switch's leak flows from the input) and the trim switches on, and draw no
* current whatever a floating driver leaves.
XGE1 en enb vdd vss int1_inv                     ; enb = NOT en
XGE2 enb ena vdd vss int1_inv                    ; ena = en
XGR1 rst ena rstb vdd vss int1_nand2             ; rstb = NOT (rst AND en)
XGR2 rstb rstg vdd vss int1_invx                 ; rstg = rst AND en: drives ~140 um of switch gate
XGT0 ctrim0 enb ct0b vdd vss int1_nor2
XGT0B ct0b ct0 vdd vss int1_inv                  ; ct0 = ctrim0 OR NOT en (switch on with en low)
XGT1 ctrim1 enb ct1b vdd vss int1_nor2
XGT1B ct1b ct1 vdd vss int1_inv
XGT2 ctrim2 enb ct2b vdd vss int1_nor2
XGT2B ct2b ct2 vdd vss int1_inv

* ---------------- R_in: 3 units a side (w=1u l=32.16u: 8.333 kOhm each at tt, 27 C)
XRI1P vinp ri1p vss rppd w=1u l=32.16u b=0      ; unit 1 of 3, unit shared with R_dac
XRI2P ri1p ri2p vss rppd w=1u l=32.16u b=0      ; unit 2
XRI3P ri2p vgp vss rppd w=1u l=32.16u b=0       ; unit 3: R_in = 25.0 kOhm
XRI1N vinn ri1n vss rppd w=1u l=32.16u b=0 ; as XRI1P
XRI2N ri1n ri2n vss rppd w=1u l=32.16u b=0 ; as XRI2P
XRI3N ri2n vgn vss rppd w=1u l=32.16u b=0 ; as XRI3P

* ---------------- C1 (top plate on the virtual ground, bottom plate on the driven output side)
* fixed 0.8*C1nom = 11.2 pF: 4 parallel units of 43.18 um a side (one MIM is at most 5625 um^2)
XC1P1 vgp fbn cap_cmim w=43.18u l=43.18u        ; 2.80 pF, unit 1 of 4 (1.5 fF/um^2 + 40 aF/um perimeter)
XC1P2 vgp fbn cap_cmim w=43.18u l=43.18u        ; unit 2
XC1P3 vgp fbn cap_cmim w=43.18u l=43.18u        ; unit 3
XC1P4 vgp fbn cap_cmim w=43.18u l=43.18u        ; unit 4: C1 = 11.2 pF
XC1N1 vgn fbp cap_cmim w=43.18u l=43.18u ; as XC1P1
XC1N2 vgn fbp cap_cmim w=43.18u l=43.18u ; as XC1P2
XC1N3 vgn fbp cap_cmim w=43.18u l=43.18u ; as XC1P3
XC1N4 vgn fbp cap_cmim w=43.18u l=43.18u ; as XC1P4
* trim bank, binary 0.065*C1nom = 0.91 pF per LSB; each cap's top plate reaches vg through an NMOS
* at the virtual-ground level (~0.3 V, Vgs ~0.8-0.9 V), so its on-resistance does not move with w1
XB0P b0p fbn cap_cmim w=24.58u l=24.58u         ; 0.910 pF
XB1P b1p fbn cap_cmim w=34.78u l=34.78u         ; 1.820 pF
XB2P b2p fbn cap_cmim w=49.21u l=49.21u         ; 3.640 pF
XB0N b0n fbp cap_cmim w=24.58u l=24.58u ; as XB0P
XB1N b1n fbp cap_cmim w=34.78u l=34.78u ; as XB1P
XB2N b2n fbp cap_cmim w=49.21u l=49.21u ; as XB2P
XS0P vgp ct0 b0p vss sg13_lv_nmos w=10u l=0.13u as=3.8p ad=3.8p ps=20.76u pd=20.76u   ; ~70 ohm at slow: R*C 64 ps
XS1P vgp ct1 b1p vss sg13_lv_nmos w=20u l=0.13u as=7.6p ad=7.6p ps=40.76u pd=40.76u   ; ~35 ohm: 64 ps
XS2P vgp ct2 b2p vss sg13_lv_nmos w=40u l=0.13u as=15.2p ad=15.2p ps=80.76u pd=80.76u ; ~18 ohm: 64 ps (zero > 2 GHz)
XS0N vgn ct0 b0n vss sg13_lv_nmos w=10u l=0.13u as=3.8p ad=3.8p ps=20.76u pd=20.76u ; as XS0P
XS1N vgn ct1 b1n vss sg13_lv_nmos w=20u l=0.13u as=7.6p ad=7.6p ps=40.76u pd=40.76u ; as XS1P
XS2N vgn ct2 b2n vss sg13_lv_nmos w=40u l=0.13u as=15.2p ad=15.2p ps=80.76u pd=80.76u ; as XS2P

* ---------------- reset switches across C1: NMOS at the virtual-ground level (budget R_on*C1 <= 2 ns), two in
* series a side. With en low a switch is off with the input's full-scale 0.6 V across it: one 36u device leaked
* 0.26 uA from VINP at fast/105 C (7.2 nA/um); in the stack the middle node rises (~40 mV) until the upper
* device's Vgs is negative: ~0.1 uA (int1's power-down share 0.25 uA, schematic)
XRSPA vgp rstg rsp vss sg13_lv_nmos w=36u l=0.13u as=13.68p ad=13.68p ps=72.76u pd=72.76u  ; vg side; the pair 93 ohm at slow (-40 and 105 C, 0.3 V; one 36u: 46): R_on*C1 <= 1.7 ns at the largest trim (17.6 pF)
XRSPB rsp rstg fbn vss sg13_lv_nmos w=36u l=0.13u as=13.68p ad=13.68p ps=72.76u pd=72.76u  ; fb side, as XRSPA
XRSNA vgn rstg rsn vss sg13_lv_nmos w=36u l=0.13u as=13.68p ad=13.68p ps=72.76u pd=72.76u ; as XRSPA
XRSNB rsn rstg fbp vss sg13_lv_nmos w=36u l=0.13u as=13.68p ad=13.68p ps=72.76u pd=72.76u ; as XRSPB

* ---------------- op-amp 1
XOA vgp vgn outp outn fbp fbn ibias ena enb vdd vss int1_oa
.ends int1

* ============================================================================================
* op-amp 1: fully differential two-stage Miller. Stage 1: PMOS input pair (vg CM ~0.3 V) folded into NMOS
* sinks, NMOS cascodes up to the stage-1 outputs xp/xn, cascoded PMOS loads above. Stage 2: PMOS common
* source, NMOS current sink. Stage 1's outputs sit at vdda - Vsg2 (0.58-0.95 V over the corners), which leaves
* the NMOS side of the fold (sink and cascode) >= 0.3 V at every corner and temperature. CT CMFB: rhigh sensing
* at fbp/fbn, PMOS error pair, its sense-side diode mirrored 1:1 into part of the fold sinks. PMOS mirror units
* 4u/1u at 2.5 uA, NMOS units 2u/1u at 5 uA (bias, stage 2) and 1.25 uA (cascodes). The fold sinks set the input
* offset (sigma(Vth)*gm_sink/gm_pair): long units of their own, fixed 10u/5u at 5 uA, CMFB 6u/3u at 5.6 uA.
* Noise (int1_stb noise_nv, weighted 195 Hz-2 MHz): 1/f of the pair, then of the sinks and loads (their current
* noise over gm_pair). The pair's gate area is what its 1/f needs, but its gate charge lags its drain current
* (the charge model's transcapacitance: -8.6 deg at 60 MHz for 4 x 30u/1u at 12.5 uA, -36 deg for 4 x 120u/2u,
* tt/105 C), its drain width loads the fold node and its gate vg (less feedback, more load on the outputs). At a
* given current more area costs phase at fast/-40 C for the same UGF at slow/105 C; more current (gm) lets Cc
* grow with the area. So the pair is 4 x 121.5u/0.75u at 17.5 uA (tail 70 uA), Cc 2.2 pF, the loads 16u/4u units
* on their own diode, and the fold cascodes short.
.subckt int1_oa vgp vgn outp outn fbp fbn ibias ena enb vdd vss
* header: one minimum-length PMOS cuts every bias path, the divider and the CMFB when en = 0
XMH vdda enb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=4 as=22.8p ad=31.8p ps=121.52u pd=182.12u ; 4 fingers of 30 um (as drawn): 12 mV drop at slow/-40 C, 20 mV at slow/105 C, 26 mV at ss, bcs R and C, 1.08 V, 105 C (int1_stb); a finger under ~20 um leaks ~15x more per um at fast/105 C
* bias: ibias -> NMOS diode (through a minimum-length switch), mirrored into a PMOS diode
XMSB ibias ena vbn vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u         ; cuts the diode path with en low
XMB0 vbn vbn vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u           ; 10 uA diode, NMOS unit 2u/1u at 5 uA (mirrors use equal units: Vth depends on width)
XMB1 vbp vbn vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u           ; 10 uA into the PMOS diode
XMBP vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; PMOS unit 4u/1u at 2.5 uA (4 units carry 10 uA): low Vsd_sat for the tail at slow/1.08 V
XMB2 vcn vbp vdda vdda sg13_lv_pmos w=4u l=1u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; 10 uA into the NMOS cascode bias diode
XMBN vcn vcn vss vss sg13_lv_nmos w=1u l=1u as=0.38p ad=0.38p ps=2.76u pd=2.76u             ; 16x the cascodes' current density: fold nodes one Vgs difference up
XMB3 vcp vbn vss vss sg13_lv_nmos w=2u l=1u as=0.76p ad=0.76p ps=4.76u pd=4.76u               ; 5 uA into the PMOS cascode bias diode
XMBC vcp vcp vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.38p ad=0.38p ps=2.76u pd=2.76u          ; 16x the PMOS cascodes' density: the loads keep ~0.15 V Vsd
XMB4 b4d vbp vdda vdda sg13_lv_pmos w=4u l=1u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; 10 uA into the fixed sinks' diode: charges their ~5 pF of gate at enable
XMB5 vbf vcp b4d b4d sg13_lv_pmos w=4u l=0.5u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; its cascode, as the loads': same Vsd as the loads, so the fixed sinks match the pair and loads
XMF3 fs vbf vss vss sg13_lv_nmos w=10u l=5u m=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u           ; fixed sinks' diode (2 of their units), cascoded as the CMFB's so it sits at the sinks' Vds (NMOS VA is only ~1.5 V)
XMF5 vbf vcn fs vss sg13_lv_nmos w=2u l=1u m=8 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; its cascode, 8 units at 1.25 uA as the fold cascodes
XMBL bl1 vbl vdda vdda sg13_lv_pmos w=16u l=4u m=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u    ; the loads' diode, 2 of their 16u/4u units at 5 uA (a mirror of identical units)
XMBK vbl vcp bl1 bl1 sg13_lv_pmos w=4u l=0.5u m=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u        ; its cascode, 2 of XM6's units at XM6's density: the diode sits at the loads' Vsd
XMB6 vbl vbn vss vss sg13_lv_nmos w=2u l=1u as=0.76p ad=0.76p ps=4.76u pd=4.76u              ; 5 uA into the loads' diode (one NMOS unit)
XMCL vbl ena vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u     ; clamp the loads' bias to vdda, as XMCP
XMCB vbf enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u        ; clamp the fixed sinks off
XMCC vcn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u        ; clamp off
XMCN vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u        ; clamp NMOS bias off
XMCP vbp ena vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u      ; clamp PMOS bias to vdda (to vdd it forward-biased the n-wells at vdda in power-down)
* stage 1: tail 28 units; input pair with bulk on its source (no body effect: headroom at slow), each side two
* halves for a common-centroid quad
XM0 tail vbp vdda vdda sg13_lv_pmos w=4u l=1u m=28 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; 70 uA tail = 28 units: 2.2x the 30 uA tail's gm_pair divides the sinks' and loads' noise and lets Cc grow with the pair's area (PM at fast/-40 C for the same UGF at slow/105 C: +3.3 deg over 24 units)
XM1PA x3p vgp tail tail sg13_lv_pmos w=121.5u l=0.75u ng=9 as=25.1p ad=25.1p ps=138.7u pd=138.7u   ; 17.5 uA, weak-moderate inversion; 91 um^2 for 1/f (0.56x the noise power of 67.5u/0.75u); more area lost phase (transcapacitance, fold-node and vg C: 4 x 135u/0.75u 1.5 deg at fast/-40 C, 60 uA); 9 fingers of 13.5u as drawn (at this L they have the 7.5u fingers' Vth; a 30u finger has ~0.1 V more |Vth|)
XM1PB x3p vgp tail tail sg13_lv_pmos w=121.5u l=0.75u ng=9 as=25.1p ad=25.1p ps=138.7u pd=138.7u ; as XM1PA
XM1NA x3n vgn tail tail sg13_lv_pmos w=121.5u l=0.75u ng=9 as=25.1p ad=25.1p ps=138.7u pd=138.7u ; as XM1PA
XM1NB x3n vgn tail tail sg13_lv_pmos w=121.5u l=0.75u ng=9 as=25.1p ad=25.1p ps=138.7u pd=138.7u ; as XM1PA
* fold: sinks carry the pair's 35 uA plus the cascode branch's 17.5 uA, 30 uA fixed (long), 22.5 uA from the CMFB's diode
XM3P x3p vcmfb vss vss sg13_lv_nmos w=6u l=3u m=4 as=2.28p ad=2.28p ps=12.76u pd=12.76u           ; 22.5 uA, 1:1 with the CMFB diode: 72 um^2 for the offset, short enough that vcmfb's pole stays above the CM crossing
XM3N x3n vcmfb vss vss sg13_lv_nmos w=6u l=3u m=4 as=2.28p ad=2.28p ps=12.76u pd=12.76u ; as XM3P
XM8P x3p vbf vss vss sg13_lv_nmos w=10u l=5u m=6 as=3.8p ad=3.8p ps=20.76u pd=20.76u           ; fixed 30 uA = 6 x the vbf diode's unit: 10u/5u units make the least noise and offset a uA (over gm_pair); W/L 2 at 5 uA as the 2u/1u units: same Vds_sat
XM8N x3n vbf vss vss sg13_lv_nmos w=10u l=5u m=6 as=3.8p ad=3.8p ps=20.76u pd=20.76u ; as XM8P
XM5P xp vcn x3p vss sg13_lv_nmos w=2u l=0.5u m=14 as=0.76p ad=0.76p ps=4.76u pd=4.76u         ; cascode, 14 units at 1.25 uA: NMOS gm/gds is only ~20, so the fold needs it; L=0.5u halves its gate C on the fold node (+4.6 deg PM at fast/105 C, -0.5 dB A0)
XM5N xn vcn x3n vss sg13_lv_nmos w=2u l=0.5u m=14 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XM5P
XM6P xp vcp yp yp sg13_lv_pmos w=4u l=0.5u m=7 as=1.52p ad=1.52p ps=8.76u pd=8.76u           ; PMOS cascode, own n-well (no body effect), weak inversion
XM6N xn vcp yn yn sg13_lv_pmos w=4u l=0.5u m=7 as=1.52p ad=1.52p ps=8.76u pd=8.76u ; as XM6P
XM7P yp vbl vdda vdda sg13_lv_pmos w=16u l=4u m=7 as=6.08p ad=6.08p ps=32.76u pd=32.76u       ; 17.5 uA load = 7 units of 16u/4u on their own diode: W/L 4 as the 4u/1u units (same Vsd_sat under the cascode), 16x their area for 1/f (load noise power /15)
XM7N yn vbl vdda vdda sg13_lv_pmos w=16u l=4u m=7 as=6.08p ad=6.08p ps=32.76u pd=32.76u ; as XM7P
* stage 2: PMOS common source (wide, weak-moderate inversion: lowest Vsg), NMOS sink of 28 units
XM2P outp xp vdda vdda sg13_lv_pmos w=16u l=0.5u m=16 as=6.08p ad=6.08p ps=32.76u pd=32.76u   ; 140 uA; 256 um in 16u fingers for a low Vsg (0.48 V at slow/-40 C), which sets stage 1's NMOS headroom
XM2N outn xn vdda vdda sg13_lv_pmos w=16u l=0.5u m=16 as=6.08p ad=6.08p ps=32.76u pd=32.76u ; as XM2P
XM4P outp vbn vss vss sg13_lv_nmos w=2u l=1u m=28 as=0.76p ad=0.76p ps=4.76u pd=4.76u          ; 140 uA = 28 units
XM4N outn vbn vss vss sg13_lv_nmos w=2u l=1u m=28 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XM4P
* Miller compensation with a nulling resistor (zero moved to the left half plane)
XCCP outp ccp cap_cmim w=38u l=38u               ; Cc ~2.2 pF: GBW = gm1/Cc, tracks C1 (both cmim); loop UGF ~39 MHz at slow/105 C, where it is least
XRZP ccp xp vss rppd w=1u l=4u b=0                ; Rz ~1.07 kOhm ~ 2.6/gm2: LHP zero near 2 x the loop UGF (l = 5u flattened |T| at the crossing: gain margin 6.9 dB against 8.4 at fast/-40 C)
XCCN outn ccn cap_cmim w=38u l=38u ; as XCCP
XRZN ccn xn vss rppd w=1u l=4u b=0 ; as XRZP
* CMFB: resistive sense of the CM at C1's output plates, bypassed for speed
XRSP fbp vcms vss rhigh w=0.5u l=135u b=0        ; ~400 kOhm (rhigh): light load on w1
XRSN fbn vcms vss rhigh w=0.5u l=135u b=0 ; as XRSP
XCSP fbp vcms cap_cmim w=10u l=10u                ; ~150 fF across the sense resistor: its zero (~2.6 MHz) leads the CM loop at its crossing
XCSN fbn vcms cap_cmim w=10u l=10u ; as XCSP
* CM reference 0.2935*vdda, rhigh divider, cut by the header. The CMFB also takes up the fixed sinks' mirror
* error (~5 % low, XMB4 at ~0.18 V), so the output CM, int2's input CM, sits at 0.277-0.290*vdd (0.337 V at tt/27 C)
XRR1 vdda vref vss rhigh w=0.5u l=58.36u b=0      ; ~173 kOhm (rhigh)
XRR2 vref vss vss rhigh w=0.5u l=24.24u b=0       ; ~72 kOhm: 5 uA
XCR vref vss cap_cmim w=10u l=10u                 ; 150 fF: filters the reference
* error amplifier: PMOS pair, NMOS diodes; the fold sinks mirror the sense side's diode
XMC0 ctail vbp vdda vdda sg13_lv_pmos w=4u l=1u m=18 as=1.52p ad=1.52p ps=8.76u pd=8.76u      ; 45 uA = 18 units, 22.5 uA a side: with the fixed sinks (6 units a side) it balances the pair and loads (14 + 7 PMOS units a side); its share grew with the pair's current, as the fixed sinks' mirror is ~5 % low (XMB4 at ~0.18 V): 40 uA fixed against 25 uA here put the output CM 8-19 mV lower and the CM UGF at 3-5 MHz
XMC1 vcmfb vcms ctail ctail sg13_lv_pmos w=16u l=1u m=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u   ; sense side; 2 x 16u/1u at 22.5 uA: Vsg low enough to leave its tail ~0.2 V at slow, for an accurate output CM
XMC2 dc2 vref ctail ctail sg13_lv_pmos w=16u l=1u m=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u     ; reference side, as XMC1
XMC3 c3s vcmfb vss vss sg13_lv_nmos w=6u l=3u m=4 as=2.28p ad=2.28p ps=12.76u pd=12.76u         ; 22.5 uA cascoded diode, the CMFB sinks' units at the sinks' Vds; 1:1 keeps vcmfb's pole above the CM crossing
XMC5 vcmfb vcn c3s vss sg13_lv_nmos w=2u l=1u m=18 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; its cascode: 18 units at 1.25 uA, as the fold cascodes
XMC4 c4s dc2 vss vss sg13_lv_nmos w=6u l=3u m=4 as=2.28p ad=2.28p ps=12.76u pd=12.76u ; reference-side diode, as XMC3
XMC6 dc2 vcn c4s vss sg13_lv_nmos w=2u l=1u m=18 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; reference-side cascode, as XMC5
XMCF vcmfb enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u      ; clamp the sinks off
* safe state: outputs to vss with en low
XMOP outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; safe state: small minimum-length pull-down, holds outp at vss with en low
XMON outn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XMOP
.ends int1_oa

* ---------------- gates of int1's own (minimum length)
.subckt int1_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u   ; unit PMOS
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u   ; unit NMOS
.ends int1_inv
.subckt int1_invx a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u        ; drives the reset switches' gates
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; NMOS half of the wide inverter (1:2 N:P as the unit inverter)
.ends int1_invx
.subckt int1_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u   ; parallel PMOS (the NOR's devices, roles swapped)
XMPB y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u   ; as XMPA
XMNA n1 a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; series NMOS, unit: drives only XGR2's input
XMNB y b n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u    ; b = ena: cuts the stack with en low
.ends int1_nand2
.subckt int1_nor2 a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u  ; series PMOS
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u    ; b = enb: cuts the stack with en low
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; parallel NMOS, unit
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; as XMNA
.ends int1_nor2
