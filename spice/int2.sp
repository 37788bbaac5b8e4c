* LOISA int2: second integrator: R2 with its hold switch, C2 with its trim bank, reset switches, op-amp 2.
.subckt int2 vinp vinn vgp vgn outp outn fbp fbn rst hold ctrim2 ctrim1 ctrim0 en ibias vdd vss

* ---------------- input gates (vdd, always on)
XGE1 en enb vdd vss int2_inv                     ; enb = NOT en
XGE2 enb ena vdd vss int2_inv                    ; ena = en
XGR1 rst enb rstb vdd vss int2_nor2              ; rstb = NOT rst AND en
XGR2 rstb rstg vdd vss int2_inv                  ; rstg = rst OR NOT en
XGH1 hold enb hb1 vdd vss int2_nor2              ; hb1 = NOT hold AND en
XGH2 hb1 hb2 vdd vss int2_inv
XGH3 hb2 r2on vdd vss int2_inv                   ; r2on = NOT hold AND en: R2 connected
XGT0 ctrim0 enb ct0b vdd vss int2_nor2
XGT0B ct0b ct0 vdd vss int2_inv                  ; ct0 = ctrim0 OR NOT en
XGT1 ctrim1 enb ct1b vdd vss int2_nor2
XGT1B ct1b ct1 vdd vss int2_inv
XGT2 ctrim2 enb ct2b vdd vss int2_nor2
XGT2B ct2b ct2 vdd vss int2_inv

* ---------------- R2: 12 units a side (8.333 kOhm each at tt), 100.0 kOhm: loads int1 lightly
XR1P vinp r1p vss rppd w=1u l=32.16u b=0 ; R2 unit 1 of 12 (the R_in unit, 8.333 kOhm at tt)
XR2P r1p r2p vss rppd w=1u l=32.16u b=0 ; R2 unit 2 of 12 (the R_in unit, 8.333 kOhm at tt)
XR3P r2p r3p vss rppd w=1u l=32.16u b=0 ; R2 unit 3 of 12 (the R_in unit, 8.333 kOhm at tt)
XR4P r3p r4p vss rppd w=1u l=32.16u b=0 ; R2 unit 4 of 12 (the R_in unit, 8.333 kOhm at tt)
XR5P r4p r5p vss rppd w=1u l=32.16u b=0 ; R2 unit 5 of 12 (the R_in unit, 8.333 kOhm at tt)
XR6P r5p r6p vss rppd w=1u l=32.16u b=0 ; R2 unit 6 of 12 (the R_in unit, 8.333 kOhm at tt)
XR7P r6p r7p vss rppd w=1u l=32.16u b=0 ; R2 unit 7 of 12 (the R_in unit, 8.333 kOhm at tt)
XR8P r7p r8p vss rppd w=1u l=32.16u b=0 ; R2 unit 8 of 12 (the R_in unit, 8.333 kOhm at tt)
XR9P r8p r9p vss rppd w=1u l=32.16u b=0 ; R2 unit 9 of 12 (the R_in unit, 8.333 kOhm at tt)
XR10P r9p r10p vss rppd w=1u l=32.16u b=0 ; R2 unit 10 of 12 (the R_in unit, 8.333 kOhm at tt)
XR11P r10p r11p vss rppd w=1u l=32.16u b=0 ; R2 unit 11 of 12 (the R_in unit, 8.333 kOhm at tt)
XR12P r11p hp vss rppd w=1u l=32.16u b=0 ; R2 unit 12 of 12: R2 = 100.0 kOhm, ends at the hold switch
XR1N vinn r1n vss rppd w=1u l=32.16u b=0 ; as XR1P
XR2N r1n r2n vss rppd w=1u l=32.16u b=0 ; as XR2P
XR3N r2n r3n vss rppd w=1u l=32.16u b=0 ; as XR3P
XR4N r3n r4n vss rppd w=1u l=32.16u b=0 ; as XR4P
XR5N r4n r5n vss rppd w=1u l=32.16u b=0 ; as XR5P
XR6N r5n r6n vss rppd w=1u l=32.16u b=0 ; as XR6P
XR7N r6n r7n vss rppd w=1u l=32.16u b=0 ; as XR7P
XR8N r7n r8n vss rppd w=1u l=32.16u b=0 ; as XR8P
XR9N r8n r9n vss rppd w=1u l=32.16u b=0 ; as XR9P
XR10N r9n r10n vss rppd w=1u l=32.16u b=0 ; as XR10P
XR11N r10n r11n vss rppd w=1u l=32.16u b=0 ; as XR11P
XR12N r11n hn vss rppd w=1u l=32.16u b=0 ; as XR12P
* hold switches at the virtual-ground end (~0.35 V): ~150 ohm, 0.15 % of R2
XHP hp r2on vgp vss sg13_lv_nmos w=8u l=0.13u as=3.04p ad=3.04p ps=16.76u pd=16.76u ; hold switch at the virtual-ground end (~0.35 V): ~150 ohm, 0.15 % of R2
XHN hn r2on vgn vss sg13_lv_nmos w=8u l=0.13u as=3.04p ad=3.04p ps=16.76u pd=16.76u ; as XHP

* ---------------- C2 (top plate on the virtual ground)
XC2P vgp fbn cap_cmim w=23.85u l=23.85u         ; fixed 0.8*C2nom = 0.857 pF
XC2N vgn fbp cap_cmim w=23.85u l=23.85u ; as XC2P
XB0P b0p fbn cap_cmim w=6.76u l=6.76u           ; 0.0696 pF
XB1P b1p fbn cap_cmim w=9.58u l=9.58u           ; 0.1392 pF
XB2P b2p fbn cap_cmim w=13.57u l=13.57u         ; 0.2785 pF
XB0N b0n fbp cap_cmim w=6.76u l=6.76u ; as XB0P
XB1N b1n fbp cap_cmim w=9.58u l=9.58u ; as XB1P
XB2N b2n fbp cap_cmim w=13.57u l=13.57u ; as XB2P
XS0P vgp ct0 b0p vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u      ; ~700 ohm with its 70 fF: R*C ~50 ps
XS1P vgp ct1 b1p vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; 2x the width of XS0P for 2x the cap: same R*C
XS2P vgp ct2 b2p vss sg13_lv_nmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; 4x the width of XS0P for 4x the cap: same R*C
XS0N vgn ct0 b0n vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XS0P
XS1N vgn ct1 b1n vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XS1P
XS2N vgn ct2 b2n vss sg13_lv_nmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; as XS2P

* ---------------- reset switches across C2: ~300 ohm, R_on*C2 ~0.5 ns
XRSP vgp rstg fbn vss sg13_lv_nmos w=6u l=0.13u as=2.28p ad=2.28p ps=12.76u pd=12.76u ; reset switch across C2: ~300 ohm, R_on*C2 ~0.5 ns
XRSN vgn rstg fbp vss sg13_lv_nmos w=6u l=0.13u as=2.28p ad=2.28p ps=12.76u pd=12.76u ; as XRSP

XCPVP vgp vss cparasitic c=10f
XCPVN vgn vss cparasitic c=10f

* ---------------- op-amp 2
XOA vgp vgn outp outn fbp fbn ibias ena enb vdd vss int2_oa
.ends int2

* ============================================================================================
* op-amp 2: two-stage Miller, PMOS input, NMOS second stage, CT CMFB, no PMOS
* cascodes: op-amp 2 has no gain row), output CM 0.45 V. PMOS mirror units 4u/1u at 2.5 uA (low Vsd_sat at
* slow); the CMFB senses 1/2 of the output CM (0.225 V) so its PMOS pair and tail keep headroom at 1.08 V.
* The input pair is drawn as 4u fingers (ng): as one 32u finger its Vth is ~0.12 V higher (sg13_lv).
* Currents: tail 40, stage 2 2 x 85, CMFB 10, bias 2 x 10, reference 5 -> ~250-290 uA.
.subckt int2_oa vgp vgn outp outn fbp fbn ibias ena enb vdd vss
XMH vdda enb vdd vdd sg13_lv_pmos w=90u l=0.13u as=34.2p ad=34.2p ps=180.76u pd=180.76u    ; ~270 uA at ~15 mV drop at slow/-40 C (the tails cannot spare more)
XMSB ibias ena vbn vss sg13_lv_nmos w=2u l=0.13u as=0.76p ad=0.76p ps=4.76u pd=4.76u         ; cuts the diode path with en low
XMB0 vbn vbn vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u           ; 10 uA diode (NMOS unit 2u/1u)
XMB1 vbp vbn vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u           ; 10 uA into the PMOS diode
XMBP vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; PMOS unit 4u/1u at 2.5 uA (4 units carry 10 uA): low Vsd_sat for the tails at slow/1.08 V
XMB2 vcn vbp vdda vdda sg13_lv_pmos w=4u l=1u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; 10 uA into the cascode bias diode
XMBN vcn vcn vss vss sg13_lv_nmos w=2u l=0.5u as=0.76p ad=0.76p ps=4.76u pd=4.76u           ; one cascode unit at 8x the cascodes' current density (10 uA vs 1.25 uA a unit): their sources ~0.1-0.15 V up at every corner (a 1.5u/2u diode put them at 0.19 V at slow/105 C: cascode near triode, CM PM 27 deg)
XMCC vcn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u        ; clamp off
XMCN vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; clamp NMOS bias off
XMCP vbp ena vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u      ; clamp PMOS bias to vdda (to vdd it forward-biased the n-wells at vdda in power-down)
XM0 tail vbp vdda vdda sg13_lv_pmos w=4u l=1u m=16 as=1.52p ad=1.52p ps=8.76u pd=8.76u         ; 40 uA tail = 16 units
XM1P xp vgp tail tail sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 20 uA, gm ~0.3 mS, L=1u for gain; 8 fingers of 4u (Vth as the units): tail >= 0.2 V at ss, 1.08 V, 105 C
XM1N xn vgn tail tail sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; as XM1P
XM3P x3p vcmfb vss vss sg13_lv_nmos w=2u l=1u m=4 as=0.76p ad=0.76p ps=4.76u pd=4.76u          ; stage-1 load = 4 x CMFB diode (Vds ~0.13 V)
XM5P xp vcn x3p vss sg13_lv_nmos w=2u l=0.5u m=16 as=0.76p ad=0.76p ps=4.76u pd=4.76u          ; cascode, 16 units at 1.25 uA: NMOS gm/gds is only ~20-30 here, so stage 1 needs it for gain
XM3N x3n vcmfb vss vss sg13_lv_nmos w=2u l=1u m=4 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XM3P
XM5N xn vcn x3n vss sg13_lv_nmos w=2u l=0.5u m=16 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; as XM5P
* anti-latch trickle: with the input CM high (reset, start-up) the pair starves and nothing could lift xp/xn;
* a small fixed PMOS current does, so the outputs come down and the pair recovers (no stuck-high state)
XMTP xp vbp vdda vdda sg13_lv_pmos w=1u l=4u as=0.38p ad=0.38p ps=2.76u pd=2.76u            ; ~1-2 uA
XMTN xn vbp vdda vdda sg13_lv_pmos w=1u l=4u as=0.38p ad=0.38p ps=2.76u pd=2.76u ; as XMTP
XM2P outp xp vss vss sg13_lv_nmos w=32u l=0.5u as=12.16p ad=12.16p ps=64.76u pd=64.76u        ; 90 uA, gm ~1.5 mS, low Vdsat for the 0.17 V low swing, L=0.5u for gain
XM2N outn xn vss vss sg13_lv_nmos w=32u l=0.5u as=12.16p ad=12.16p ps=64.76u pd=64.76u ; as XM2P
XM4P outp vbp vdda vdda sg13_lv_pmos w=4u l=1u m=34 as=1.52p ad=1.52p ps=8.76u pd=8.76u        ; 85 uA = 34 units (300 uA budget at tt)
XM4N outn vbp vdda vdda sg13_lv_pmos w=4u l=1u m=34 as=1.52p ad=1.52p ps=8.76u pd=8.76u ; as XM4P
XCCP outp ccp cap_cmim w=23.5u l=23.5u           ; Cc ~0.83 pF
XRZP ccp xp vss rppd w=1u l=5u b=0                ; Rz ~1.4 kOhm
XCCN outn ccn cap_cmim w=23.5u l=23.5u ; as XCCP
XRZN ccn xn vss rppd w=1u l=5u b=0 ; as XRZP
XRSP fbp vcms vss rhigh w=0.5u l=135u b=0        ; ~400 kOhm CM sense (rhigh: short, light load)
XRSN fbn vcms vss rhigh w=0.5u l=135u b=0 ; as XRSP
XCSP fbp vcms cap_cmim w=10u l=10u                ; ~150 fF across the sense resistor: its zero leads the CM loop at its crossing (56 fF: CM PM 27 deg at slow/105 C)
XCSN fbn vcms cap_cmim w=10u l=10u ; as XCSP
* sense divider: vcms = (1/2) of the output CM (0.225 V at 0.45 V), so the 4u/1u error pair leaves its tail
* >= 0.25 V at every corner and crossing. The cap keeps the ratio flat with frequency (1/2 = 2Cs/(2Cs+Cb),
* Cb = 2Cs); the 6 dB the ratio takes from the CM loop gain, the 4u/1u pair's gm gives back.
XRSB vcms vss vss rhigh w=0.5u l=67.5u b=0       ; ~200 kOhm, as XRSP || XRSN: 1/2 sense ratio, ~1 uA from the outputs
XCSB vcms vss cap_cmim w=14.14u l=14.14u ; Cb = 2Cs (300 fF): keeps the 1/2 sense ratio flat with frequency
XRR1 vdda vref vss rhigh w=0.5u l=65.9u b=0       ; reference 0.1875*vdda = (1/2)*0.375*vdda (output CM 0.45 V at 1.2 V), ~195 kOhm (rhigh)
XRR2 vref vss vss rhigh w=0.5u l=15.19u b=0       ; ~45 kOhm: 5 uA
XCR vref vss cap_cmim w=10u l=10u ; 150 fF: filters the reference
XMC0 ctail vbp vdda vdda sg13_lv_pmos w=4u l=1u m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u       ; 10 uA = 4 units
XMC1 vcmfb vcms ctail ctail sg13_lv_pmos w=4u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; sense side, one PMOS unit: Vsg low enough for the CMFB tail's headroom; gm no larger (CM PM)
XMC2 dc2 vref ctail ctail sg13_lv_pmos w=4u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u ; reference side, as XMC1
XMC3 c3s vcmfb vss vss sg13_lv_nmos w=2u l=1u as=0.76p ad=0.76p ps=4.76u pd=4.76u             ; 5 uA cascoded diode: same Vds as the stage-1 loads
XMC5 vcmfb vcn c3s vss sg13_lv_nmos w=2u l=0.5u m=4 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; cascode of the sense-side diode: 4 units at 1.25 uA a unit, as the stage-1 cascodes
XMC4 c4s dc2 vss vss sg13_lv_nmos w=2u l=1u as=0.76p ad=0.76p ps=4.76u pd=4.76u ; reference-side diode, as XMC3
XMC6 dc2 vcn c4s vss sg13_lv_nmos w=2u l=0.5u m=4 as=0.76p ad=0.76p ps=4.76u pd=4.76u ; reference-side cascode, as XMC5
XMCF vcmfb enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; clamp stage-1 loads off
XMOP outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; safe state: small minimum-length pull-down, holds outp at vss with en low
XMON outn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.19p ad=0.19p ps=1.76u pd=1.76u ; as XMOP
.ends int2_oa

.subckt int2_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; unit PMOS (2x the NMOS width)
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; unit NMOS
.ends int2_inv
.subckt int2_nor2 a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u ; series PMOS, 2x unit
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u    ; b = enb cuts the stack
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; parallel NMOS, unit
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u ; as XMNA
.ends int2_nor2
