* gm -- degenerated two-stage transconductor with trim and output CMFB.
* Ports: inp inn trim3 trim2 trim1 trim0 ibias ioutp ioutn vdd vss
* Gm = i_out / (v(inp) - v(inn)), i_out circulating: into ioutp, out of ioutn.
* Gm = A1 * Gm2, A1 = 2 RL / (Rdiff(code) + 2/gm1) (stage 1, resistor
* degenerated, trimmed), Gm2 ~ 1 / (Rd2 + 2/gm2) (stage 2, PMOS, drives the
* filter nodes directly).  Stage 1, stage 2 and the CMFB run on resistor
* tails, so Gm ~ 1/R; ibias ends in a diode (interface kept).  Never
* duty-gated.
* Why two stages: Gm ~ 2 uS is so small that any device carrying uA into the
* output would, by its threshold mismatch, offset the output by far more than
* 12 mV.  Stage 1 (10 uA, resistor loads: no device mismatch but its pair)
* gives gain A1 ~ 1.4 ahead of stage 2, whose only output currents are
* ~0.15-0.2 uA a side, from resistor tails, with degenerated sinks.
* Gm*Rout ~ A1 * gm2*ro2 (degeneration raises Rout as much as it lowers
* Gm2), so A1 and the stage-2 Vsd set it.
* Headroom: the stage-2 PMOS sits in deep weak inversion, so its Vsg moves
* ~0.16 V from ff cold to ss hot.  Stage 1's loads hang from z, one slvt
* PMOS diode below vdd that moves the same way (~0.1 V), and stage 1 runs
* on a resistor tail: its current is (vdd - 0.125 - Vgs1)/R, ~1/R at every
* corner, so its load drop is a fixed 0.18 V.  (A copy of ibias is ~T/R:
* 31% above 10 uA/res_scale at ss hot, which took 47 mV from the stage-2
* Vsd there; note ssp-gm-headroom.)  Stage-2 Vsd at the highest output
* (vdd/2 + 0.06 V): 0.12 V ss, 0.19 V tt, 0.22 V ff.
* CMFB: two NMOS pairs compare vcp, vcn with vref = vdd/2 (gate sensing: no
* resistive load on the filter) and set the sinks; CM caps 100 fF a side are
* the CM loop's dominant pole (they add 50 fF across the differential filter).
* Output CM with Vc = 0: 0.331 ss, 0.343 tt, 0.365 ff (vdd/2 0.333/0.35/0.368).
.subckt gm inp inn trim3 trim2 trim1 trim0 ibias ioutp ioutn vdd vss
* --- bias: ibias (10 uA at tt) into a 10-fin diode.  The cell takes no
*     current from it: stage 1, stage 2 and the CMFB run on resistors (a
*     copy of ibias is ~T/R, 31% high at ss hot: note ssp-gm-headroom);
*     the port and its diode stay for the interface.
Nd ibias ibias vss vss nmos_lvt l=20n nfin=10
* stage-1 tail: a resistor, ~7.9 uA at tt (t1 ~0.22 V at every corner);
* common mode only, no mismatch
Rtl t1 vss {28k*res_scale}
* --- stage 1: rvt pair, 150 fins a side (pair offset 28 mV/sqrt(150) = 2.3 mV
*     sigma); rvt puts the sources low (~0.33 V) for tail headroom.
N1 x1 inp s1 vss nmos_rvt l=20n nfin=150
N2 x2 inn s2 vss nmos_rvt l=20n nfin=150
* source resistors to the single tail: DC drop 5 uA x 34 k = 0.17 V; they also
* set the least differential degeneration (code 0 adds the trim legs below)
Rs1 s1 t1 {34.2k*res_scale}
Rs2 s2 t1 {34.2k*res_scale}
* loads from z: z = vdd - Vsg of a 1600-fin slvt diode at ~8 uA (~0.05 V at
* tt, common mode only: its mismatch cancels); 3.95 uA x 45 k = 0.18 V drop,
* x1/x2 ~0.47 V (stage-2 input).  45 k (not 30 k) raises A1 by 1.4: Gm*Rout
* up, stage-2 and sink offsets down; the rvt stage 2 takes the extra drop.
Npz z z vdd vdd pmos_slvt l=20n nfin=1600
Rl1 z x1 {45k*res_scale}
Rl2 z x2 {45k*res_scale}
* trim: floating legs s1 - s2 (no DC current), binary conductances; each leg
* is R/2, an slvt NMOS switch (gate = trim bit, Vgs ~0.37 V; Ron ~1-2% of
* the leg), R/2.  Rdiff(code) = 68.5 k || legs: G = 14.6 + 1.31 code uS.
* With 2/gm1 ~ 17 k in series, G(code) is the straight line through the
* ends of the G that gives Gm1 = K (0.70 + 0.04 code) exactly (error at
* mid code ~2%).
Rt0a s1 m0 {381k*res_scale}
Nts0 m0 trim0 n0 vss nmos_slvt l=20n nfin=2
Rt0b n0 s2 {381k*res_scale}
Rt1a s1 m1 {190k*res_scale}
Nts1 m1 trim1 n1 vss nmos_slvt l=20n nfin=3
Rt1b n1 s2 {190k*res_scale}
Rt2a s1 m2 {95k*res_scale}
Nts2 m2 trim2 n2 vss nmos_slvt l=20n nfin=6
Rt2b n2 s2 {95k*res_scale}
Rt3a s1 m3 {47.6k*res_scale}
Nts3 m3 trim3 n3 vss nmos_slvt l=20n nfin=12
Rt3b n3 s2 {47.6k*res_scale}
* --- stage 2: PMOS pair on x1/x2, drains are the outputs.  x1 falls when inp
*     rises, so N3 (gate x1) sources more into ioutp: inp - inn > 0 raises Vc.
*     100 fins: its offset (2.8 mV sigma) is divided by A1 at the input.
*     rvt: its Vsg (~0.13 V at tt) puts s3/s4 ~0.13 V above x1/x2, so
*     the 0.18 V load drop still leaves the tails ~0.1 V (0.16 V ss).
*     Tails: 700 k from vdd a side (~0.14 uA at tt: no saturation
*     headroom needed, no device mismatch); Rd2 = 450 k between the sources
*     with 2/gm2 ~ 0.3-0.4 M sets Gm ~ 2.1 uS at code 8, tt.
N3 ioutp x1 s3 vdd pmos_rvt l=20n nfin=100
N4 ioutn x2 s4 vdd pmos_rvt l=20n nfin=100
Rt3 vdd s3 {700k*res_scale}
Rt4 vdd s4 {700k*res_scale}
Rd2 s3 s4 {450k*res_scale}
* --- output sinks, the stage-2 current each (the CMFB sets it): 100 fins and
*     0.6 MOhm (~0.1 V) degeneration keep their current mismatch to ~0.6 mV
*     at the input and leave them saturated (Vds >= 0.12 V) with the output
*     at vdd/2 - 0.06 V
Nk1 ioutp w k1 vss nmos_lvt l=20n nfin=100
Rk1 k1 vss {0.6meg*res_scale}
Nk2 ioutn w k2 vss nmos_lvt l=20n nfin=100
Rk2 k2 vss {0.6meg*res_scale}
* --- CMFB: sense pairs (8 fins), resistor tails (~3 uA, no mismatch; a
*     higher CM raises ta and the tail current, which adds to the CMFB's
*     action); y carries the vcp/vcn side
Nca y ioutp ta vss nmos_lvt l=20n nfin=8
Ncb vdd vref ta vss nmos_lvt l=20n nfin=8
Rta ta vss {50k*res_scale}
Ncc y ioutn tc vss nmos_lvt l=20n nfin=8
Ncd vdd vref tc vss nmos_lvt l=20n nfin=8
Rtc tc vss {50k*res_scale}
* y: ~3 uA at balance; 1/20 of it into the sink replica w (about the stage-2
* current).  The mirror is degenerated (~0.1 V: 33 k and 20 x 33 k) so its
* threshold mismatch moves the replica by ~5%, not ~20%: the CM loop's gain
* is only ~1/(n Ut) times that error, and a replica 20% off put the output
* CM 30-40 mV off, the sinks or the stage-2 PMOS into triode (seed runs)
Npy y y py vdd pmos_lvt l=20n nfin=80
Rpy vdd py {33k*res_scale}
Npw w y pw vdd pmos_lvt l=20n nfin=4
Rpw vdd pw {660k*res_scale}
Nw w w kw vss nmos_lvt l=20n nfin=100
Rkw kw vss {0.6meg*res_scale}
* vref = vdd/2
Rr1 vdd vref {5meg*res_scale}
Rr2 vref vss {5meg*res_scale}
* CM loop compensation
Ccm1 ioutp vss {100f*cap_scale}
Ccm2 ioutn vss {100f*cap_scale}
* --- wire loads on every driven net
Cw1 x1 vss {0.15f*wire_scale*cap_scale}
Cw2 x2 vss {0.15f*wire_scale*cap_scale}
Cw3 s1 vss {0.15f*wire_scale*cap_scale}
Cw4 s2 vss {0.15f*wire_scale*cap_scale}
Cw5 t1 vss {0.15f*wire_scale*cap_scale}
Cw6 z vss {0.15f*wire_scale*cap_scale}
Cw7 m0 vss {0.15f*wire_scale*cap_scale}
Cw8 n0 vss {0.15f*wire_scale*cap_scale}
Cw9 m1 vss {0.15f*wire_scale*cap_scale}
Cw10 n1 vss {0.15f*wire_scale*cap_scale}
Cw11 m2 vss {0.15f*wire_scale*cap_scale}
Cw12 n2 vss {0.15f*wire_scale*cap_scale}
Cw13 m3 vss {0.15f*wire_scale*cap_scale}
Cw14 n3 vss {0.15f*wire_scale*cap_scale}
Cw15 s3 vss {0.15f*wire_scale*cap_scale}
Cw16 s4 vss {0.15f*wire_scale*cap_scale}
Cw18 ioutp vss {0.15f*wire_scale*cap_scale}
Cw19 ioutn vss {0.15f*wire_scale*cap_scale}
Cw20 k1 vss {0.15f*wire_scale*cap_scale}
Cw21 k2 vss {0.15f*wire_scale*cap_scale}
Cw22 y vss {0.15f*wire_scale*cap_scale}
Cw23 w vss {0.15f*wire_scale*cap_scale}
Cw24 kw vss {0.15f*wire_scale*cap_scale}
Cw25 ta vss {0.15f*wire_scale*cap_scale}
Cw28 py vss {0.15f*wire_scale*cap_scale}
Cw29 pw vss {0.15f*wire_scale*cap_scale}
Cw26 tc vss {0.15f*wire_scale*cap_scale}
Cw27 vref vss {0.15f*wire_scale*cap_scale}
.ends gm
