* gm -- degenerated two-stage transconductor with trim and output CMFB.
* Ports: inp inn trim3 trim2 trim1 trim0 ibias ioutp ioutn vdd vss
* Gm = i_out / (v(inp) - v(inn)), i_out circulating: into ioutp, out of ioutn.
* Gm = A1 * Gm2, A1 = 2 RL / (Rdiff(code) + 2/gm1) (stage 1, resistor
* degenerated, trimmed), Gm2 = gm2 / (2 (1 + gm2 Rs)) (stage 2, a PMOS pair
* in weak inversion, gm2 = I_T / (2 n Ut), a source resistor Rs a side into
* one common tail I_T, drives the filter nodes directly).  I_T is a copy of
* ibias (cgm_bias, constant-gm: I ~ n Ut ln K / R) and gm2 Rs ~ 1.2, so
* Gm2 ~ 1/R; stage 1 and the CMFB run on resistors.  Never duty-gated.
* Saturated output: at +- the ring's sampled swing (0.19 / 0.15 / 0.21 V at
* tt / ss / ff) the pair steers most of its tail and i_out = I_sat ~ I_T/2:
* 0.15-0.16 uA at tt and ff at every code.  I_sat / Gm is the linear range;
* at ss code 0 (Gm 1.14 uS) it is 0.16 V against a 0.15 V swing, so there
* I_sat is 0.139 uA against 0.180 at code 15: the spread the cp's ratio
* window (80..110) has to take (note ssp-gm-isat-raise).  The cp copies the
* same bias line (ibias), so I_cp / I_sat is a ratio of fins.
* Why two stages: Gm ~ 2 uS is so small that any device carrying uA into the
* output would, by its threshold mismatch, offset the output by far more than
* 12 mV.  Stage 1 (8 uA, resistor loads: no device mismatch but its pair)
* gives gain A1 ~ 1.2 (code 8, tt) ahead of stage 2, whose output currents
* are ~0.16 uA a side; the tail's mismatch is common mode only (one tail
* node), the sinks are degenerated.
* Why degenerated: an undegenerated pair on this tail would give 2.2x the
* Gm; Rs brings it back while the tail, and I_sat, stay 2.2x, and it makes
* the pair clip more sharply than tanh (its linear range is 2 n Ut + I_T Rs).
* Gm*Rout ~ A1 * gm2*ro2*(1 + gm2 Rs) || sinks: 31 tt / 23 ss / 31 ff.
* Headroom: the stage-2 PMOS sits in weak inversion, so its Vsg moves
* ~0.1 V from ff cold to ss hot.  Stage 1's loads hang from z, one slvt
* PMOS diode below vdd that moves the same way, and stage 1 runs on a
* resistor tail: its current is (vdd - 0.125 - Vgs1)/R, ~1/R at every
* corner, so its load drop is a fixed 0.14 V (note ssp-gm-headroom).
* At Vc = 0, output at vdd/2 + 0.06 V: tail Vsd 0.097 tt / 0.149 ss / 0.095
* ff, stage-2 Vsd 0.175 / 0.096 / 0.198, stage-1 Vds 0.157 / 0.137 / 0.133.
* CMFB: two NMOS pairs compare vcp, vcn with vref = vdd/2 (gate sensing: no
* resistive load on the filter) and set the sinks; CM caps 100 fF a side are
* the CM loop's dominant pole (they add 50 fF across the differential filter).
* Output CM with Vc = 0: 0.326 ss, 0.345 tt, 0.358 ff (vdd/2 0.333/0.35/0.368).
.subckt gm inp inn trim3 trim2 trim1 trim0 ibias ioutp ioutn vdd vss
* --- bias: ibias (10 uA at tt from cgm_bias) into a 200-fin diode: the NMOS
*     bias line of the stage-2 tail here and of the cp (whose ibias port
*     joins this net in loop_core), 50 nA/fin.  200 fins (1.4 mV sigma):
*     its threshold mismatch scales I_T, so Gm, by ~3 % sigma, not 14 %.
Nd ibias ibias vss vss nmos_lvt l=20n nfin=200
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
* tt, common mode only: its mismatch cancels); 3.95 uA x 35 k = 0.14 V drop,
* x1/x2 ~0.51 V (stage-2 input).  35 k, not 45 k: at 45 k the pair's drain
* fell into triode (Vds 0.01 V) at the sampled swing and stage 1 compressed
* the saturated output; 35 k leaves stage 1 0.13-0.16 V Vds at balance.
Npz z z vdd vdd pmos_slvt l=20n nfin=1600
Rl1 z x1 {35k*res_scale}
Rl2 z x2 {35k*res_scale}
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
*     100 fins: its offset (2 mV sigma, less by 1 + gm2 Rs in current) is
*     divided by A1 at the input.  lvt: with x1/x2 0.04 V higher than for
*     the rvt pair it keeps the tail's Vsd near 0.1 V at tt and ff.
N3 ioutp x1 s4 vdd pmos_lvt l=20n nfin=100
N4 ioutn x2 s5 vdd pmos_lvt l=20n nfin=100
*     source resistors into the one tail node (the tail's mismatch stays
*     common mode): gm2 Rs ~ 1.2 at 0.16 uA a side brings Gm back to
*     2.09 uS at code 8 (tt) with 2.2x the tail; drop 0.02 V a side
Rs3 s4 s3 {122k*res_scale}
Rs4 s5 s3 {122k*res_scale}
*     tail: I_T = 10 uA x 320/12300 = 0.32 uA at tt (I_sat 0.16 uA).
*     Ntc copies the bias line 1:1 (200 fins, 10 uA) into the PMOS diode
*     Npb; Nt2 is 148/12300 of it.  Sized for matching, as the sampler
*     bench's seeds draw sigma 20 mV/sqrt(nfin): a 1-fin copy and a 26-fin
*     tail spread I_T, so Gm, by tens of per cent a seed and took
*     static_phase at ss from 3.7 to 5.2 ps (note cp-bias-from-gm-tail);
*     now ~2 % (Nt2) and ~3 % (Ntc).  sram flavour: at ~1-2 nA/fin an lvt
*     diode's Vsg fell under 3 Ut at ss hot, where it no longer saturates,
*     and the tail ran 47 % high against tt; the sram's higher Vt keeps
*     the diode saturated.  l = 200 nm on both: at 0.11 V Vsd the tail
*     moves ~4 % a 50 mV of its drain (7.7 % at 20 nm), so the saturated
*     current holds while s3 falls with the input.
Ntc pb ibias vss vss nmos_lvt l=20n nfin=200
Npb pb pb vdd vdd pmos_sram l=200n nfin=12300
Nt2 s3 pb vdd vdd pmos_sram l=200n nfin=320
* --- output sinks, half the stage-2 tail each (the CMFB sets it, 0.16 uA):
*     200 fins and 0.3 MOhm (~0.05 V) degeneration keep their current
*     mismatch to ~1.3 mV at the input and leave them saturated with the
*     output at vdd/2 - 0.06 V; l = 40 nm doubles their ro (Gm*Rout at ss
*     21 -> 23 with it; 19.5 at 20 nm and 100 fins)
Nk1 ioutp w k1 vss nmos_lvt l=40n nfin=200
Rk1 k1 vss {300k*res_scale}
Nk2 ioutn w k2 vss nmos_lvt l=40n nfin=200
Rk2 k2 vss {300k*res_scale}
* --- CMFB: sense pairs (8 fins), resistor tails (~3 uA, no mismatch; a
*     higher CM raises ta and the tail current, which adds to the CMFB's
*     action); y carries the vcp/vcn side
Nca y ioutp ta vss nmos_lvt l=20n nfin=8
Ncb vdd vref ta vss nmos_lvt l=20n nfin=8
Rta ta vss {50k*res_scale}
Ncc y ioutn tc vss nmos_lvt l=20n nfin=8
Ncd vdd vref tc vss nmos_lvt l=20n nfin=8
Rtc tc vss {50k*res_scale}
* y: ~3 uA at balance; 1/18 of it into the sink replica w (half the stage-2
* tail, 0.16 uA).  The mirror is degenerated (~0.1 V: 33 k and 18 x 33 k) so its
* threshold mismatch moves the replica by ~5%, not ~20%: the CM loop's gain
* is only ~1/(n Ut) times that error, and a replica 20% off put the output
* CM 30-40 mV off, the sinks or the stage-2 PMOS into triode (seed runs)
Npy y y py vdd pmos_lvt l=20n nfin=80
Rpy vdd py {33k*res_scale}
Npw w y pw vdd pmos_lvt l=20n nfin=4
Rpw vdd pw {600k*res_scale}
Nw w w kw vss nmos_lvt l=40n nfin=200
Rkw kw vss {300k*res_scale}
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
Cw30 s4 vss {0.15f*wire_scale*cap_scale}
Cw31 s5 vss {0.15f*wire_scale*cap_scale}
Cw16 pb vss {0.15f*wire_scale*cap_scale}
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
