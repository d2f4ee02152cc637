* ring_view -- behavioural view of the ring (analog/ring.sp), for the settling run only.
* Fitted at each corner by benches/loop.py to the transistor ring it measures in the
* same run: f(Vc) of the chosen band from ringtune, the swing, common mode and
* crossing slew of ph0p - ph0n, the output resistance from benches/loop_fit.sp, and
* the node capacitance from the period (a four-stage ring turns 45 degrees a stage,
* so 2 pi f rout cnode = 1).
*
* The state phi is the phase deviation from f0 in cycles: a 1 F node charged by
* f(Vc) - f0 in Hz.  Integrating the whole 4 GHz would carry about 1000 cycles
* after 250 ns, and the simulator's relative tolerance would then blur the phase
* by about a cycle; the deviation stays within a few cycles.
* Each phase node is rout and cnode driven by a source that leads by their time
* constant, so the unloaded node is vcm +- h tanh(shape sin(2 pi theta)) with
* theta = f0*time + phi0 + v(phi) - k/8, which has the measured swing and slew at
* the crossing (h = amp/(2 tanh(shape)), tw = 2 pi f0 rout cnode).  A load kicks
* the node as it kicks the ring's own node.  Vc is clamped to the fitted window
* [vlo, vhi]; the bench fails a run whose control leaves it.
* The view is not IP: its 1 F state, rout and cnode are fitted values, not scaled
* by the corner's cap_scale and res_scale.
.subckt ring_view vcp vcn ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phi vss
+ f0=4e9 phi0=0 vc0=0 fa=0 fb=1.3e9 fc=0 fd=0 vlo=-0.1 vhi=0.1
+ h=0.1 vcm=0.575 shape=1 tw=1 rout=300 cnode=140f

* control about the lock value, clamped to the window
Bu u vss v = min(max(v(vcp,vcn),{vlo}),{vhi}) - {vc0}
* phase integrator; 1e12 ohm gives the node a DC path (leak time 1e12 s)
Bf 0 phi i = {fa} + {fb}*v(u) + {fc}*v(u)*v(u) + {fd}*v(u)*v(u)*v(u)
Cphi phi vss 1
Rphi phi vss 1e12

* phase 0
Bs0 s0 vss v = sin(2*pi*({f0}*time + {phi0} + v(phi)))
Bc0 c0 vss v = cos(2*pi*({f0}*time + {phi0} + v(phi)))
B0p a0p vss v = {vcm} + {h}*(tanh({shape}*v(s0)) + {tw}*{shape}*v(c0)/(cosh({shape}*v(s0))*cosh({shape}*v(s0))))
B0n a0n vss v = {vcm} - {h}*(tanh({shape}*v(s0)) + {tw}*{shape}*v(c0)/(cosh({shape}*v(s0))*cosh({shape}*v(s0))))
R0p a0p ph0p {rout}
C0p ph0p vss {cnode}
R0n a0n ph0n {rout}
C0n ph0n vss {cnode}
* phase 1, 1/8 of a cycle behind ph0
Bs1 s1 vss v = sin(2*pi*({f0}*time + {phi0} + v(phi) - 0.125))
Bc1 c1 vss v = cos(2*pi*({f0}*time + {phi0} + v(phi) - 0.125))
B1p a1p vss v = {vcm} + {h}*(tanh({shape}*v(s1)) + {tw}*{shape}*v(c1)/(cosh({shape}*v(s1))*cosh({shape}*v(s1))))
B1n a1n vss v = {vcm} - {h}*(tanh({shape}*v(s1)) + {tw}*{shape}*v(c1)/(cosh({shape}*v(s1))*cosh({shape}*v(s1))))
R1p a1p ph1p {rout}
C1p ph1p vss {cnode}
R1n a1n ph1n {rout}
C1n ph1n vss {cnode}
* phase 2, 2/8 of a cycle behind ph0
Bs2 s2 vss v = sin(2*pi*({f0}*time + {phi0} + v(phi) - 0.25))
Bc2 c2 vss v = cos(2*pi*({f0}*time + {phi0} + v(phi) - 0.25))
B2p a2p vss v = {vcm} + {h}*(tanh({shape}*v(s2)) + {tw}*{shape}*v(c2)/(cosh({shape}*v(s2))*cosh({shape}*v(s2))))
B2n a2n vss v = {vcm} - {h}*(tanh({shape}*v(s2)) + {tw}*{shape}*v(c2)/(cosh({shape}*v(s2))*cosh({shape}*v(s2))))
R2p a2p ph2p {rout}
C2p ph2p vss {cnode}
R2n a2n ph2n {rout}
C2n ph2n vss {cnode}
* phase 3, 3/8 of a cycle behind ph0
Bs3 s3 vss v = sin(2*pi*({f0}*time + {phi0} + v(phi) - 0.375))
Bc3 c3 vss v = cos(2*pi*({f0}*time + {phi0} + v(phi) - 0.375))
B3p a3p vss v = {vcm} + {h}*(tanh({shape}*v(s3)) + {tw}*{shape}*v(c3)/(cosh({shape}*v(s3))*cosh({shape}*v(s3))))
B3n a3n vss v = {vcm} - {h}*(tanh({shape}*v(s3)) + {tw}*{shape}*v(c3)/(cosh({shape}*v(s3))*cosh({shape}*v(s3))))
R3p a3p ph3p {rout}
C3p ph3p vss {cnode}
R3n a3n ph3n {rout}
C3n ph3n vss {cnode}
.ends ring_view
