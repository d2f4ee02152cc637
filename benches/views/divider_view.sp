* divider_view -- behavioural view of the divider path (cml2cmos on ph2n - ph2p and
* analog/divider.sp at N = 16), for the settling run only.
* Fitted at each corner by benches/loop.py to the transistor path it measures in the
* same run (benches/loop_fit.sp): the delay from the tap's crossing to div_clk
* rising, and div_clk's rise time at a 3 fF load.
*
* div_clk is read from the ring view's phase, so it has no count or reset of its
* own: it rises when theta = f0*time + phi0 + v(phi) passes tap + f0*delay modulo n
* cycles (tap 0.75 is the rising crossing of ph2n - ph2p), and falls half way
* round.  kd sets the edge: tanh(kd*sin(2 pi u/n)) with kd = 2.197 n/(2 pi f0 t_rise)
* gives a 10-90 % rise of t_rise.  The phase lag of f0*delay is taken at f0; at
* 5 MHz from f0 and 100 ps that is 0.1 fs.
.subckt divider_view phi div_clk vdd vss
+ f0=4e9 phi0=0 tap=0.75 delay=100p n=16 kd=90 rdiv=100
Bd a vss v = 0.5*v(vdd)*(1 + tanh({kd}*sin(2*pi*({f0}*time + {phi0} + v(phi) - {tap} - {f0}*{delay})/{n})))
Rd a div_clk {rdiv}
.ends divider_view
