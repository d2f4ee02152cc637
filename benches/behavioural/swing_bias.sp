* Behavioural swing bias (loop bring-up only).
.subckt swing_bias en itail vdd vss
R1 itail vss 1meg
.ends
