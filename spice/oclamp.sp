* LOISA oclamp: always-on clamps that hold the logic outputs low until the logic is up.
.subckt oclamp rdy d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 drdy busy ovr o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 odrdy obusy oovr vdd vss
XN0 d0 rdy nb0 vdd vss ldnand2      ; gate with rdy
XI0 nb0 o0 vdd vss ldinv        ; output = d0 AND rdy
XN1 d1 rdy nb1 vdd vss ldnand2      ; gate with rdy
XI1 nb1 o1 vdd vss ldinv        ; output = d1 AND rdy
XN2 d2 rdy nb2 vdd vss ldnand2      ; gate with rdy
XI2 nb2 o2 vdd vss ldinv        ; output = d2 AND rdy
XN3 d3 rdy nb3 vdd vss ldnand2      ; gate with rdy
XI3 nb3 o3 vdd vss ldinv        ; output = d3 AND rdy
XN4 d4 rdy nb4 vdd vss ldnand2      ; gate with rdy
XI4 nb4 o4 vdd vss ldinv        ; output = d4 AND rdy
XN5 d5 rdy nb5 vdd vss ldnand2      ; gate with rdy
XI5 nb5 o5 vdd vss ldinv        ; output = d5 AND rdy
XN6 d6 rdy nb6 vdd vss ldnand2      ; gate with rdy
XI6 nb6 o6 vdd vss ldinv        ; output = d6 AND rdy
XN7 d7 rdy nb7 vdd vss ldnand2      ; gate with rdy
XI7 nb7 o7 vdd vss ldinv        ; output = d7 AND rdy
XN8 d8 rdy nb8 vdd vss ldnand2      ; gate with rdy
XI8 nb8 o8 vdd vss ldinv        ; output = d8 AND rdy
XN9 d9 rdy nb9 vdd vss ldnand2      ; gate with rdy
XI9 nb9 o9 vdd vss ldinv        ; output = d9 AND rdy
XN10 d10 rdy nb10 vdd vss ldnand2      ; gate with rdy
XI10 nb10 o10 vdd vss ldinv        ; output = d10 AND rdy
XN11 d11 rdy nb11 vdd vss ldnand2      ; gate with rdy
XI11 nb11 o11 vdd vss ldinv        ; output = d11 AND rdy
XN12 d12 rdy nb12 vdd vss ldnand2      ; gate with rdy
XI12 nb12 o12 vdd vss ldinv        ; output = d12 AND rdy
XN13 d13 rdy nb13 vdd vss ldnand2      ; gate with rdy
XI13 nb13 o13 vdd vss ldinv        ; output = d13 AND rdy
XNdrdy drdy rdy nbdrdy vdd vss ldnand2      ; gate with rdy
XIdrdy nbdrdy odrdy vdd vss ldinv        ; output = drdy AND rdy
XNbusy busy rdy nbbusy vdd vss ldnand2      ; gate with rdy
XIbusy nbbusy obusy vdd vss ldinv        ; output = busy AND rdy
XNovr ovr rdy nbovr vdd vss ldnand2      ; gate with rdy
XIovr nbovr oovr vdd vss ldinv        ; output = ovr AND rdy
.ends oclamp
