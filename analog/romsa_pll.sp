* romsa_pll: the whole PLL macro.  Wires only: every device sits in a leaf.
*
* ref      250 MHz CMOS reference
* en       bias, ring, pulsers and gm on
* band     ring capacitor band, band4..band0 (0 fastest)
* trim     gm trim code, trim4..trim0 (Gm = Gm0 (13 + code) / 22)
* n        divide ratio, n4..n0 (14..18)
* hold     forces the control through the loop filter's switches; vsel2..0
*          picks mid (000), +dV (001), -dV (010) or a ladder step in dV/4
* fll_en   frequency-lock helper (dead-zone PFD and charge pump) on
* div_rst  holds the divider
* clk_out  CMOS output clock (the user's 30 fF)
* div_clk  divided clock, to the logic
* fll_active  high through a ref cycle after a qualified PFD pulse
* ring_div16  the ring divided by 16, reset by en only: the logic's
*          watchdog clock (0.78 GHz at most)
*
* Loop sign: the sampler's inp takes ph0n (in loop_core), so the loop locks
* with the rising crossing of ph0p - ph0n at the sampling instant (a fast
* ring reads a negative sample and the gm lowers Vc).
* Lock offset: the divider is clocked from phase 6 of 8 (ph2 inverted,
* 6 T/8 after ph0's rising crossing), so the divided edge lands the divider
* path's delay less T/4 from the sampling instant.  Phases without a load
* of their own drive a dummy buffer, so every phase sees one cml2cmos.
* ring_div16 hangs on the ph1 dummy buffer's output: the ring's phases and
* the divider's tap keep the loads they had (the buffer's input is the
* same), and nothing but Xbout and the pin is on clk_out.
.subckt romsa_pll ref en band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ n4 n3 n2 n1 n0 hold vsel2 vsel1 vsel0 fll_en div_rst clk_out div_clk fll_active ring_div16
+ vdd vss
Xcore ref en ph0p ph0n band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ hold vsel2 vsel1 vsel0 fll_en div_clk fll_active vcp vcn vdd vss loop_core
Xswb  en itail vdd vss swing_bias
Xring vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd vss ring
Xbout ph0p ph0n clk_out vdd vss cml2cmos
Xbdiv ph2n ph2p dclk vdd vss cml2cmos
Xbd1  ph1p ph1n tap1 vdd vss cml2cmos
Xbd3  ph3p ph3n dum3 vdd vss cml2cmos
Xdiv  dclk n4 n3 n2 n1 n0 div_rst div_clk vdd vss divider
Xd16  tap1 en ring_div16 vdd vss ring_div16
.ends
