* LOISA wake: the logic's reset, made outside the logic's footer (always-on).
* Two set-type flip-flops clocked by the gated clock: while en = 0 both hold 1 (reset asserted);
* after en rises, the first two rising clock edges shift in 0, so the logic's reset is released
* only after two clock edges with its supply (footer) already on. rdy = en AND reset released:
* it lets the logic's outputs through the output clamps (oclamp).
.subckt wake en clk rst_n rdy vdd vss
XIE1 en enb vdd vss ldinv                 ; input gate of en
XIE2 enb ena vdd vss ldinv
XFF1 vss clk enb q1 vdd vss lddffs        ; shifts in 0 at the first edge after en rises
XFF2 q1 clk enb q2 vdd vss lddffs         ; and at the second
XO1 q2 rst_n vdd vss ldinv                ; rst_n = NOT q2: low while en = 0 and for two edges
XO2 rst_n ena rdyb vdd vss ldnand2
XO3 rdyb rdy vdd vss ldinv                ; rdy = en AND rst_n
.ends wake
