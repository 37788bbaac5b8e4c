* LOISA digital primitives shared by clkbuf, wake, oclamp and sar.

* inverter, unit size: minimum length (short-channel Vth ~0.5 V leaks little in power-down),
* PMOS twice the NMOS width (about half as strong per width)
.subckt ldinv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u  ; unit PMOS, balanced edges
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; unit NMOS
.ends ldinv

* two-input NAND
.subckt ldnand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; parallel PMOS, unit
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; parallel PMOS, unit
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u  ; series NMOS, 2x unit
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; series NMOS, 2x unit
.ends ldnand2

* two-input NOR
.subckt ldnor2 a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u ; series PMOS, 2x unit
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.456p ad=0.456p ps=3.16u pd=3.16u   ; series PMOS, 2x unit
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; parallel NMOS, unit
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u  ; parallel NMOS, unit
.ends ldnor2

* transmission gate, passes when c = 1 (cb its complement)
.subckt ldtg a y c cb vdd vss
XMN a c y vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.114p ps=1.36u pd=1.36u    ; unit
XMP a cb y vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u   ; unit
.ends ldtg

* rising-edge D flip-flop with asynchronous set (s = 1 forces q = 1), master-slave of
* transmission gates. Master transparent while ck = 0, slave while ck = 1.
.subckt lddffs d ck s q vdd vss
XIC ck ckb vdd vss ldinv          ; local clock phases
XIC2 ckb cki vdd vss ldinv
XIS s sn vdd vss ldinv
XT1 d a ckb cki vdd vss ldtg      ; master input, open while ck = 0
XG1 a s ab vdd vss ldnor2         ; ab = !a, forced 0 (stored 1) by s
XG2 ab af vdd vss ldinv
XT2 af a cki ckb vdd vss ldtg     ; master keeps while ck = 1
XT3 ab b cki ckb vdd vss ldtg     ; slave input, open while ck = 1
XG3 b sn q vdd vss ldnand2        ; q = !b, forced 1 by s
XG4 q bf vdd vss ldinv
XT4 bf b ckb cki vdd vss ldtg     ; slave keeps while ck = 0
.ends lddffs

* latch, transparent while ck = 0, holding while ck = 1, cleared (q = 0) while clrb = 0 (clock-gating latch)
.subckt ldlatl d ck clrb q vdd vss
XIC ck ckb vdd vss ldinv
XIC2 ckb cki vdd vss ldinv
XT1 d a ckb cki vdd vss ldtg      ; open while ck = 0
XG1 a clrb ab vdd vss ldnand2     ; ab = !a, forced 1 (q = 0) by clrb = 0
XG2 ab af vdd vss ldinv
XT2 af a cki ckb vdd vss ldtg     ; keeps while ck = 1
XG3 ab q vdd vss ldinv
.ends ldlatl

* three-input NAND
.subckt ldnand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; unit
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=1.96u pd=1.96u ; as XMPA
XMNA y a n1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.342p ad=0.342p ps=2.56u pd=2.56u  ; series, 3x
XMNB n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.342p ad=0.342p ps=2.56u pd=2.56u ; as XMNA
XMNC n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.342p ad=0.342p ps=2.56u pd=2.56u ; as XMNA
.ends ldnand3
