* divider -- programmable divider, N = n[4:0] (14..18 in use), Vaucher chain with range extension.
.subckt divider clk n4 n3 n2 n1 n0 rst div_clk vdd vss
Xctl clk rst n4 eb1 eb3 modin2 rsto div_clk vdd vss div_ctl
* cell 0 runs at clk; cell k at clk / 2^k
X0 clk n0 e1 rsto f1 e0 eb0 vdd vss div23
X1 f1 n1 e2 rsto f2 e1 eb1 vdd vss div23
X2 f2 n2 modin2 rsto f3 e2 eb2 vdd vss div23
* last cell: modin held high, it ends every one of its cycles
X3 f3 n3 vdd rsto f4 e3 eb3 vdd vss div23
.ends divider
