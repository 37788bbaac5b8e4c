* LOISA top level: the whole converter, the logic in d_cosim.
.subckt loisa vinp vinn vrefp vrefn clkin en start ctrim2 ctrim1 ctrim0
+ g9 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy busy ovr vdd vss

* ---- analog blocks
Xbias en ib1 ib2 vdd vss bias
Xck clkin en wzr wrr r2rr clk rst1 hold2 rst2 vdd vss clkbuf
Xi1 vinp vinn vg1p vg1n w1p w1n w1p w1n rst1 ctrim2 ctrim1 ctrim0 en ib1 vdd vss int1
Xi2 w1p w1n vg2p vg2n w2p w2n w2p w2n rst2 hold2 ctrim2 ctrim1 ctrim0 en ib2 vdd vss int2
Xq vinp vinn w1p w1n w2p w2n dsp dsn clk qh ql en vrefp vrefn vdd vss quant
Xd qh ql dzr clk vrefp vrefn vg1p vg1n dsp dsn up dn en vdd vss dac
Xs w2p w2n smpr sb5r sb4r sb3r sb2r sb1r sb0r clk sarq vrefp vrefn en vdd vss sar
* wire loads of the long analog nets (estimates for a ~300 um floorplan)
XCW1 w1p vss cparasitic c=30f
XCW2 w1n vss cparasitic c=30f
XCW3 w2p vss cparasitic c=40f
XCW4 w2n vss cparasitic c=40f
XCW5 dsp vss cparasitic c=20f
XCW6 dsn vss cparasitic c=20f

* ---- always-on: the logic's reset (two clock edges after en) and the output clamps
Xwk en clk lrstn rdy vdd vss wake
Xoc rdy l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 ldrdy lbusy lovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 drdy busy ovr vdd vss oclamp

* ---- the logic's footer: minimum length, opened by en; the logic's cells sit between vdd and vssl
XMFT vssl en vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.8p ad=3.8p ps=27.6u pd=27.6u    ; ~500 cells' switching peak at < 50 mV drop
* the logic's cells on their supply (vdd to vssl): the flow's netlist on the kit's cells; a bench
* that includes this file defines loisa_logic_cells (a leakage stand-in until the flow exists)
Xlgc vdd vssl vss loisa_logic_cells

* ---- the logic (d_cosim), behind bridges that model its ports
* ngspice maps a bracket list onto a vector MSB first: din[16] ... din[0], dq[26] ... dq[0].
* din: gain[9:0] sar_q q_lo q_hi start en rst_n clk; dq: sb[5:0] smp r2r wr wz ovr busy drdy dout[13:0]
* One threshold (in_low = in_high): a sample inside a band would read x, and x edges clock Icarus.
Aib [g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 sarq dn up start en lrstn clk]
+ [dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 dsarq ddn dup dstart den drstn dclk] lin_bridge
.model lin_bridge adc_bridge (in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p)
Alog [dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 dsarq ddn dup dstart den drstn dclk]
+ [qsb5 qsb4 qsb3 qsb2 qsb1 qsb0 qsmp qr2r qwr qwz qovr qbusy qdrdy q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] lcosim
.model lcosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loisa_cosim.vvp"] delay=100p
* outputs: the logic's drivers (0.2 ns edges), then ~5 kOhm of wire and driver into each block's gate
Aob [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 qdrdy qbusy qovr qwz qwz qwr qr2r qsmp qsb0 qsb1 qsb2 qsb3 qsb4 qsb5]
+ [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 ldrdy lbusy lovr wz1 wz2 wr1 r2r1 smp1 sb01 sb11 sb21 sb31 sb41 sb51] lout_bridge
.model lout_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
XRZ1 wz1 wzr vss rppd w=0.5u l=9.6u b=0      ; 5 kOhm: logic output to clkbuf's gate (falling-edge window latch)
XRZ2 wz2 dzr vss rppd w=0.5u l=9.6u b=0      ; 5 kOhm: dac_zero to the DAC latch
XRW1 wr1 wrr vss rppd w=0.5u l=9.6u b=0      ; 5 kOhm
XRR1 r2r1 r2rr vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRS1 smp1 smpr vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRB0 sb01 sb0r vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRB1 sb11 sb1r vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRB2 sb21 sb2r vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRB3 sb31 sb3r vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRB4 sb41 sb4r vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
XRB5 sb51 sb5r vss rppd w=0.5u l=9.6u b=0    ; 5 kOhm
.ends loisa
