* LOISA clkbuf: the clock input buffer gated by en, and the window latches.
.subckt clkbuf clkin en wz wr r2r clk rst1 hold2 rst2 vdd vss
* --- en input gate
XIE1 en enb vdd vss ldinv
XIE2 enb ena vdd vss ldinv
* --- clock: the pin's first gate takes en, so nothing toggles in power-down; en then passes a
* latch open only while CLK is low (no runt edge when en rises in the high phase), cleared while
* en is low; NAND gate, then three inverters with a fan-out of ~3
XCI1 clkin enb cib vdd vss ldnor2                                                            ; input gate of the CLK pin: ci = 1 (latch holding) with en low
XCI2 cib ci vdd vss ldinv
XGL ena ci ena ene vdd vss ldlatl                                                            ; en, taken only while CLK is low, cleared with en low
XGCK ci ene ckn vdd vss ldnand2                                                              ; clock stops low with en = 0
XB1P c1 ckn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u        ; 2x unit
XB1N c1 ckn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u        ; 2x unit
XB2P c2 c1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.368p ad=1.368p ps=7.96u pd=7.96u         ; 6x unit
XB2N c2 c1 vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.684p ad=0.684p ps=4.36u pd=4.36u         ; 6x unit
XB3P clk c2 vddc vdd sg13_lv_pmos w=10.8u l=0.13u as=4.104p ad=4.104p ps=23.36u pd=23.36u     ; 18x unit: ~0.3 pF of comparators, latches, wire
XHC vddc enb vdd vdd sg13_lv_pmos w=32.4u l=0.13u as=12.3p ad=12.3p ps=65.56u pd=65.56u    ; header of the last pull-up (off with en low, when clk rests low): 3x XB3P, one finger (narrow fingers leak more per um: 0.22 uA with 3); clk rises 0.11 ns later at slow/-40 C (scratch run), as the comparators take it; in power-down the stack cuts XB3P's leak: clkbuf 0.25 -> 0.18 uA at fast/105 C (6x: 0.23 uA)
XB3N clk c2 vss vss sg13_lv_nmos w=5.4u l=0.13u as=2.052p ad=2.052p ps=11.56u pd=11.56u      ; 18x unit
XCPK clk vss cparasitic c=60f                                                                  ; clock route to quant, dac, sar (~300 um)
* local phases for the window latches (from c2, so both edges follow the same chain)
XFK1 c2 ckr vdd vss ldinv                                                                      ; rising-edge clock of the latches
XFK2 ckr ckf vdd vss ldinv                                                                     ; falling-edge clock of the latches
* --- input gates of the logic's requests: x_g = x OR NOT en
XIZ1 wz wzb vdd vss ldinv
XIZ2 wzb ena wzg vdd vss ldnand2
XIR1 wr wrb vdd vss ldinv
XIR2 wrb ena wrg vdd vss ldnand2
XI21 r2r r2rb vdd vss ldinv
XI22 r2rb ena r2rg vdd vss ldnand2
* --- window latches, set (reset asserted) while en = 0
XFF1 wzg ckf enb qf vdd vss lddffs                                                             ; falling-edge half of the window
XFF2 wrg ckr enb qr vdd vss lddffs                                                             ; rising-edge half
XFF3 r2rg ckr enb q2 vdd vss lddffs                                                            ; INT2 reset for c0
* --- outputs
XW1 qf qr wcb vdd vss ldnand2
XW2 wcb ena w1 vdd vss ldnand2                                                                 ; w1 = wc OR NOT en
* the window's edges, delayed to meet the DAC's: the DAC's switches move ~4.4 ns after the clock pin's
* falling edge, the window's switches ~3.3 ns after its rising edge (tt), so the DAC lagged its window by
* ~1.1 ns (2.2 ns at slow), a delay the loop's count does not weigh (model bench). Two unit inverters
* each into a ~40 fF cmim: minimum-length devices as in the DAC's own driver chain, so the delay follows
* the DAC's over the corners; it shifts both edges of the window (the hold's cancels to first order).
XWD1 w1 wd1 vdd vss ldinv
XCD1 wd1 vss cap_cmim w=5.2u l=5.2u              ; ~40 fF: with the unit inverter, ~0.5 ns a stage at tt
XWD2 wd1 w1d vdd vss ldinv
XCD2 w1d vss cap_cmim w=5.2u l=5.2u              ; as XCD1
XW3 w1d w1b vdd vss ldinv
XW4 w1b rst1 vdd vss ldinv                                                                     ; to int1's reset gate
XW5 w1b hold2 vdd vss ldinv                                                                    ; to int2's hold gate
XR1 q2 q2b vdd vss ldinv
XR2 q2b ena r2 vdd vss ldnand2
XR3 r2 r2b vdd vss ldinv
XR4 r2b rst2 vdd vss ldinv                                                                     ; to int2's reset gate
XCP1 rst1 vss cparasitic c=20f                                                                 ; ~100 um to int1
XCP2 hold2 vss cparasitic c=20f                                                                ; ~100 um to int2
XCP3 rst2 vss cparasitic c=20f                                                                 ; ~100 um to int2
.ends clkbuf

