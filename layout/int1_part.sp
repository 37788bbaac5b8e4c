* int1_part: the part of int1 drawn in the first cut (R_in, C1, trim bank, trim and reset
* switches, enable and trim gates), for LVS of the sub-cell int1_part of layout/int1.tcl while op-amp 1
* is not drawn. Devices, sizes and gates as in spice/int1.sp (int1); ena and enb go to the op-amp there.
.subckt int1_part vinp vinn vgp vgn fbp fbn rst ctrim2 ctrim1 ctrim0 en ena enb vdd vss
XGE1 en enb vdd vss int1_inv
XGE2 enb ena vdd vss int1_inv
XGR1 rst enb rstb vdd vss int1_nor2
XGR2 rstb rstg vdd vss int1_invx
XGT0 ctrim0 enb ct0b vdd vss int1_nor2
XGT0B ct0b ct0 vdd vss int1_inv
XGT1 ctrim1 enb ct1b vdd vss int1_nor2
XGT1B ct1b ct1 vdd vss int1_inv
XGT2 ctrim2 enb ct2b vdd vss int1_nor2
XGT2B ct2b ct2 vdd vss int1_inv
XRI1P vinp ri1p vss rppd w=1u l=32.16u b=0
XRI2P ri1p ri2p vss rppd w=1u l=32.16u b=0
XRI3P ri2p vgp vss rppd w=1u l=32.16u b=0
XRI1N vinn ri1n vss rppd w=1u l=32.16u b=0
XRI2N ri1n ri2n vss rppd w=1u l=32.16u b=0
XRI3N ri2n vgn vss rppd w=1u l=32.16u b=0
XC1P vgp fbn cap_cmim w=86.36u l=86.36u
XC1N vgn fbp cap_cmim w=86.36u l=86.36u
XB0P b0p fbn cap_cmim w=24.58u l=24.58u
XB1P b1p fbn cap_cmim w=34.78u l=34.78u
XB2P b2p fbn cap_cmim w=49.21u l=49.21u
XB0N b0n fbp cap_cmim w=24.58u l=24.58u
XB1N b1n fbp cap_cmim w=34.78u l=34.78u
XB2N b2n fbp cap_cmim w=49.21u l=49.21u
XS0P vgp ct0 b0p vss sg13_lv_nmos w=10u l=0.13u
XS1P vgp ct1 b1p vss sg13_lv_nmos w=20u l=0.13u
XS2P vgp ct2 b2p vss sg13_lv_nmos w=40u l=0.13u
XS0N vgn ct0 b0n vss sg13_lv_nmos w=10u l=0.13u
XS1N vgn ct1 b1n vss sg13_lv_nmos w=20u l=0.13u
XS2N vgn ct2 b2n vss sg13_lv_nmos w=40u l=0.13u
XRSP vgp rstg fbn vss sg13_lv_nmos w=36u l=0.13u
XRSN vgn rstg fbp vss sg13_lv_nmos w=36u l=0.13u
.ends int1_part
