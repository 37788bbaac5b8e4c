* LOISA wake: the logic's reset, two clock edges after en, made outside its footer.
.subckt wake en clk rst_n rdy vdd vss
XIE1 en enb vdd vss ldinv                 ; input gate of en
XIE2 enb ena vdd vss ldinv
XFF1 vss clk enb q1 vdd vss lddffs        ; shifts in 0 at the first edge after en rises
XFF2 q1 clk enb q2 vdd vss lddffs         ; and at the second
XO1 q2 rst_n vdd vss ldinv                ; rst_n = NOT q2: low while en = 0 and for two edges
XO2 rst_n ena rdyb vdd vss ldnand2
XO3 rdyb rdy vdd vss ldinv                ; rdy = en AND rst_n
.ends wake
