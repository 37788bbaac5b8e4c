* LOISA bias: constant-gm reference on rppd with start-up, 10 uA to each op-amp.
.subckt bias en ib1 ib2 vdd vss
* --- input gate: en -> enb -> ena (minimum size, always-on)
XMI1P enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u   ; input inverter, minimum
XMI1N enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.057p ad=0.057p ps=1.06u pd=1.06u  ; minimum
XMI2P ena enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; restores polarity
XMI2N ena enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.057p ad=0.057p ps=1.06u pd=1.06u ; minimum
* --- header: minimum length, low drop at 30 uA, short-channel Vth keeps its leakage low when off
XMH vdb enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u          ; 30 uA at < 10 mV drop
* --- core: M1 diode, M2 = 4 x M1 with Rs; PMOS mirror M3/M4 (equal), 5 uA a branch
XM1 ng ng vss vss sg13_lv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u              ; L=2u: low lambda, gm/Id ~ 20 near weak inversion
XM2 nx ng ns vss sg13_lv_nmos w=8u l=2u as=3.04p ad=3.04p ps=16.76u pd=16.76u             ; K = 4 sets Vgs1 - Vgs2 = I*Rs
XRS ns vss vss rppd w=1u l=88u b=0                                                          ; Rs ~ 23 kOhm sets 5 uA a branch (weak inversion: I ~ n*Vt*ln4/Rs)
XM3 nx nx vdb vdb sg13_lv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u              ; PMOS diode, L=2u for mirror accuracy
XM4 ng nx vdb vdb sg13_lv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u              ; equal to M3: forces equal branch currents
* --- outputs: 2 x M3 each = 10 uA
XM5 ib1 nx vdb vdb sg13_lv_pmos w=8u l=2u as=3.04p ad=3.04p ps=16.76u pd=16.76u           ; 10 uA to op-amp 1
XM6 ib2 nx vdb vdb sg13_lv_pmos w=8u l=2u as=3.04p ad=3.04p ps=16.76u pd=16.76u           ; 10 uA to op-amp 2
XCP1 ib1 vss cparasitic c=30f                                                                ; route to int1, ~150 um
XCP2 ib2 vss cparasitic c=30f                                                                ; route to int2, ~150 um
* --- power-down clamps (minimum length)
XMCP nx ena vdb vdb sg13_lv_pmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u     ; PMOS gates to their sources when off (to vdd, it fed the off XM2 through Rs)
XMCN ng enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u     ; NMOS gates to vss when off
* --- start-up: while ng is low, sn is high and MST draws current from the PMOS gate
XMPS sn enb vdb vdb sg13_lv_pmos w=0.15u l=4u as=0.057p ad=0.057p ps=1.06u pd=1.06u       ; weak pull-up, < 1 uA once started
XMNS sn ng vss vss sg13_lv_nmos w=1u l=0.5u as=0.38p ad=0.38p ps=2.76u pd=2.76u           ; ng above ~0.35 V pulls sn low
XMNO sn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u     ; holds sn low when off
XMST nx sn vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.19p ad=0.19p ps=1.76u pd=1.76u          ; start-up kick into the PMOS diode
.ends bias
