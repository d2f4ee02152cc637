* pfd_dz -- phase-frequency detector with a dead zone, the FLL helper's input.
*
* Two resettable flip-flops with D = 1 (U clocked by ref, D by div) and an AND
* reset with a two-inverter delay: the raw pulses qu, qd always reach full
* swing, so the PFD alone has no dead zone; at zero skew both are high for the
* reset pulse t_rst (about 55 ps at tt).
* Pulse qualifier: up = qu AND (qu delayed by Dq), dn likewise.  Only the part
* of a raw pulse longer than Dq passes.  Raw width = |skew| + t_rst, so the
* net output is zero for |skew| < D = Dq - t_rst (about 50 ps at tt), and since
* Dq > t_rst the short pulse of the late side never passes: up and dn are
* never high together.  D is a difference of gate delays, so it moves with
* the corner's gate speed only.
* Rising edges count.  up = div late (ref first): raise Vc.
* fll_active: a set-dominant flag is set while up or dn is high and cleared
* by a 5-gate pulse starting 4 gate delays after each ref rising edge; a
* flip-flop clocked by ref's rising edge copies the flag before the clear.
* So fll_active is high through the ref cycle [ref edge k, ref edge k+1)
* exactly when up or dn was high at some time in [ref edge k-1, ref edge k)
* (a pulse that straddles edge k counts in both cycles: the late side's
* reset ends t_rst, about 11 gate delays, after the edge, later than the
* clear).  Setup: a pulse must start >= 5 gate delays (about 25 ps at tt,
* 40 ps at ss) before edge k to count in cycle k; one starting later counts
* in cycle k+1, so every qualified pulse counts in at least one cycle.
* ref must stay low >= 40 ps before its rising edge (the capture master is
* open while ref is low, and the clear pulse ends when the low has passed 9
* gates; the pulser's pulseb is low 40-80 ps).
* en low: both flip-flops held reset (up, dn low), flag and fll_active low.
* Logic devices are 1-fin lvt unless noted; 2-fin where three are in series.
* Ports: ref div en up dn fll_active vdd vss
.subckt pfd_dz ref div en up dn fll_active vdd vss

* ---- clock complements (one inverter each: ref and div see equal loads) ----
Nrbp refb ref vdd vdd pmos_lvt l=20n nfin=1
Nrbn refb ref vss vss nmos_lvt l=20n nfin=1
Ndbp divb div vdd vdd pmos_lvt l=20n nfin=1
Ndbn divb div vss vss nmos_lvt l=20n nfin=1
Nebp enb en vdd vdd pmos_lvt l=20n nfin=1
Nebn enb en vss vss nmos_lvt l=20n nfin=1

* ---- flip-flop U (clk = ref), D = 1 ----
* master: mub = not(rstb and (refb or mu)); mu = not mub
*   (set to 1 while ref is low, cleared by reset, holds itself otherwise)
Nu1p mub rstb vdd vdd pmos_lvt l=20n nfin=1
Nu2p u1 refb vdd vdd pmos_lvt l=20n nfin=1
Nu3p mub mu u1 vdd pmos_lvt l=20n nfin=1
Nu1n mub refb u2 vss nmos_lvt l=20n nfin=1
Nu2n mub mu u2 vss nmos_lvt l=20n nfin=1
Nu3n u2 rstb vss vss nmos_lvt l=20n nfin=1
Nu4p mu mub vdd vdd pmos_lvt l=20n nfin=1
Nu4n mu mub vss vss nmos_lvt l=20n nfin=1
* slave: qub = not(rstb and (qu or (ref and mu))); qu = not qub
*   timing edge: ref rise -> 3-high NMOS stack (2 fins) pulls qub low
Nu5p qub rstb vdd vdd pmos_lvt l=20n nfin=1
Nu6p u3 qu vdd vdd pmos_lvt l=20n nfin=1
Nu7p qub ref u3 vdd pmos_lvt l=20n nfin=1
Nu8p qub mu u3 vdd pmos_lvt l=20n nfin=1
Nu5n qub qu u4 vss nmos_lvt l=20n nfin=2
Nu6n qub ref u5 vss nmos_lvt l=20n nfin=2
Nu7n u5 mu u4 vss nmos_lvt l=20n nfin=2
Nu8n u4 rstb vss vss nmos_lvt l=20n nfin=2
Nu9p qu qub vdd vdd pmos_lvt l=20n nfin=1
Nu9n qu qub vss vss nmos_lvt l=20n nfin=1

* ---- flip-flop D (clk = div), D = 1: a copy of U ----
Nd1p mdb rstb vdd vdd pmos_lvt l=20n nfin=1
Nd2p d1 divb vdd vdd pmos_lvt l=20n nfin=1
Nd3p mdb md d1 vdd pmos_lvt l=20n nfin=1
Nd1n mdb divb d2 vss nmos_lvt l=20n nfin=1
Nd2n mdb md d2 vss nmos_lvt l=20n nfin=1
Nd3n d2 rstb vss vss nmos_lvt l=20n nfin=1
Nd4p md mdb vdd vdd pmos_lvt l=20n nfin=1
Nd4n md mdb vss vss nmos_lvt l=20n nfin=1
Nd5p qdb rstb vdd vdd pmos_lvt l=20n nfin=1
Nd6p d3 qd vdd vdd pmos_lvt l=20n nfin=1
Nd7p qdb div d3 vdd pmos_lvt l=20n nfin=1
Nd8p qdb md d3 vdd pmos_lvt l=20n nfin=1
Nd5n qdb qd d4 vss nmos_lvt l=20n nfin=2
Nd6n qdb div d5 vss nmos_lvt l=20n nfin=2
Nd7n d5 md d4 vss nmos_lvt l=20n nfin=2
Nd8n d4 rstb vss vss nmos_lvt l=20n nfin=2
Nd9p qd qdb vdd vdd pmos_lvt l=20n nfin=1
Nd9n qd qdb vss vss nmos_lvt l=20n nfin=1

* ---- reset: rstb = (qu nand qd), delayed by two inverters, and en ----
Nr0pa x0 qu vdd vdd pmos_lvt l=20n nfin=1
Nr0pb x0 qd vdd vdd pmos_lvt l=20n nfin=1
Nr0na x0 qu r0 vss nmos_lvt l=20n nfin=1
Nr0nb r0 qd vss vss nmos_lvt l=20n nfin=1
Nr1p x1 x0 vdd vdd pmos_lvt l=20n nfin=1
Nr1n x1 x0 vss vss nmos_lvt l=20n nfin=1
Nr2p x2 x1 vdd vdd pmos_lvt l=20n nfin=1
Nr2n x2 x1 vss vss nmos_lvt l=20n nfin=1
Nr3pa x3 x2 vdd vdd pmos_lvt l=20n nfin=1
Nr3pb x3 en vdd vdd pmos_lvt l=20n nfin=1
Nr3na x3 x2 r3 vss nmos_lvt l=20n nfin=1
Nr3nb r3 en vss vss nmos_lvt l=20n nfin=1
* rstb drives 4 gates in each flip-flop: 2-fin driver
Nr4p rstb x3 vdd vdd pmos_lvt l=20n nfin=2
Nr4n rstb x3 vss vss nmos_lvt l=20n nfin=2

* ---- qualifier delay lines: 18 1-fin inverters each (about 4.8 ps each at tt),
*      Dq = t_rst + D: a raw pulse must outlast the reset pulse by D ----
Nua1p ua1 qu vdd vdd pmos_lvt l=20n nfin=1
Nua1n ua1 qu vss vss nmos_lvt l=20n nfin=1
Nua2p ua2 ua1 vdd vdd pmos_lvt l=20n nfin=1
Nua2n ua2 ua1 vss vss nmos_lvt l=20n nfin=1
Nua3p ua3 ua2 vdd vdd pmos_lvt l=20n nfin=1
Nua3n ua3 ua2 vss vss nmos_lvt l=20n nfin=1
Nua4p ua4 ua3 vdd vdd pmos_lvt l=20n nfin=1
Nua4n ua4 ua3 vss vss nmos_lvt l=20n nfin=1
Nua5p ua5 ua4 vdd vdd pmos_lvt l=20n nfin=1
Nua5n ua5 ua4 vss vss nmos_lvt l=20n nfin=1
Nua6p ua6 ua5 vdd vdd pmos_lvt l=20n nfin=1
Nua6n ua6 ua5 vss vss nmos_lvt l=20n nfin=1
Nua7p ua7 ua6 vdd vdd pmos_lvt l=20n nfin=1
Nua7n ua7 ua6 vss vss nmos_lvt l=20n nfin=1
Nua8p ua8 ua7 vdd vdd pmos_lvt l=20n nfin=1
Nua8n ua8 ua7 vss vss nmos_lvt l=20n nfin=1
Nua9p ua9 ua8 vdd vdd pmos_lvt l=20n nfin=1
Nua9n ua9 ua8 vss vss nmos_lvt l=20n nfin=1
Nua10p ua10 ua9 vdd vdd pmos_lvt l=20n nfin=1
Nua10n ua10 ua9 vss vss nmos_lvt l=20n nfin=1
Nua11p ua11 ua10 vdd vdd pmos_lvt l=20n nfin=1
Nua11n ua11 ua10 vss vss nmos_lvt l=20n nfin=1
Nua12p ua12 ua11 vdd vdd pmos_lvt l=20n nfin=1
Nua12n ua12 ua11 vss vss nmos_lvt l=20n nfin=1
Nua13p ua13 ua12 vdd vdd pmos_lvt l=20n nfin=1
Nua13n ua13 ua12 vss vss nmos_lvt l=20n nfin=1
Nua14p ua14 ua13 vdd vdd pmos_lvt l=20n nfin=1
Nua14n ua14 ua13 vss vss nmos_lvt l=20n nfin=1
Nua15p ua15 ua14 vdd vdd pmos_lvt l=20n nfin=1
Nua15n ua15 ua14 vss vss nmos_lvt l=20n nfin=1
Nua16p ua16 ua15 vdd vdd pmos_lvt l=20n nfin=1
Nua16n ua16 ua15 vss vss nmos_lvt l=20n nfin=1
Nua17p ua17 ua16 vdd vdd pmos_lvt l=20n nfin=1
Nua17n ua17 ua16 vss vss nmos_lvt l=20n nfin=1
Nua18p ua18 ua17 vdd vdd pmos_lvt l=20n nfin=1
Nua18n ua18 ua17 vss vss nmos_lvt l=20n nfin=1
Nda1p da1 qd vdd vdd pmos_lvt l=20n nfin=1
Nda1n da1 qd vss vss nmos_lvt l=20n nfin=1
Nda2p da2 da1 vdd vdd pmos_lvt l=20n nfin=1
Nda2n da2 da1 vss vss nmos_lvt l=20n nfin=1
Nda3p da3 da2 vdd vdd pmos_lvt l=20n nfin=1
Nda3n da3 da2 vss vss nmos_lvt l=20n nfin=1
Nda4p da4 da3 vdd vdd pmos_lvt l=20n nfin=1
Nda4n da4 da3 vss vss nmos_lvt l=20n nfin=1
Nda5p da5 da4 vdd vdd pmos_lvt l=20n nfin=1
Nda5n da5 da4 vss vss nmos_lvt l=20n nfin=1
Nda6p da6 da5 vdd vdd pmos_lvt l=20n nfin=1
Nda6n da6 da5 vss vss nmos_lvt l=20n nfin=1
Nda7p da7 da6 vdd vdd pmos_lvt l=20n nfin=1
Nda7n da7 da6 vss vss nmos_lvt l=20n nfin=1
Nda8p da8 da7 vdd vdd pmos_lvt l=20n nfin=1
Nda8n da8 da7 vss vss nmos_lvt l=20n nfin=1
Nda9p da9 da8 vdd vdd pmos_lvt l=20n nfin=1
Nda9n da9 da8 vss vss nmos_lvt l=20n nfin=1
Nda10p da10 da9 vdd vdd pmos_lvt l=20n nfin=1
Nda10n da10 da9 vss vss nmos_lvt l=20n nfin=1
Nda11p da11 da10 vdd vdd pmos_lvt l=20n nfin=1
Nda11n da11 da10 vss vss nmos_lvt l=20n nfin=1
Nda12p da12 da11 vdd vdd pmos_lvt l=20n nfin=1
Nda12n da12 da11 vss vss nmos_lvt l=20n nfin=1
Nda13p da13 da12 vdd vdd pmos_lvt l=20n nfin=1
Nda13n da13 da12 vss vss nmos_lvt l=20n nfin=1
Nda14p da14 da13 vdd vdd pmos_lvt l=20n nfin=1
Nda14n da14 da13 vss vss nmos_lvt l=20n nfin=1
Nda15p da15 da14 vdd vdd pmos_lvt l=20n nfin=1
Nda15n da15 da14 vss vss nmos_lvt l=20n nfin=1
Nda16p da16 da15 vdd vdd pmos_lvt l=20n nfin=1
Nda16n da16 da15 vss vss nmos_lvt l=20n nfin=1
Nda17p da17 da16 vdd vdd pmos_lvt l=20n nfin=1
Nda17n da17 da16 vss vss nmos_lvt l=20n nfin=1
Nda18p da18 da17 vdd vdd pmos_lvt l=20n nfin=1
Nda18n da18 da17 vss vss nmos_lvt l=20n nfin=1

* ---- qualified outputs: up = qu and ua18; dn = qd and da18 (2-fin drivers) ----
Nq1pa upb qu vdd vdd pmos_lvt l=20n nfin=1
Nq1pb upb ua18 vdd vdd pmos_lvt l=20n nfin=1
Nq1na upb qu q1 vss nmos_lvt l=20n nfin=1
Nq1nb q1 ua18 vss vss nmos_lvt l=20n nfin=1
Nq2p up upb vdd vdd pmos_lvt l=20n nfin=2
Nq2n up upb vss vss nmos_lvt l=20n nfin=2
Nq3pa dnb qd vdd vdd pmos_lvt l=20n nfin=1
Nq3pb dnb da18 vdd vdd pmos_lvt l=20n nfin=1
Nq3na dnb qd q3 vss nmos_lvt l=20n nfin=1
Nq3nb q3 da18 vss vss nmos_lvt l=20n nfin=1
Nq4p dn dnb vdd vdd pmos_lvt l=20n nfin=2
Nq4n dn dnb vss vss nmos_lvt l=20n nfin=2

* ---- fll_active: ql = up or dn ----
Nf1pa f1 up vdd vdd pmos_lvt l=20n nfin=1
Nf1pb qlb dn f1 vdd pmos_lvt l=20n nfin=1
Nf1na qlb up vss vss nmos_lvt l=20n nfin=1
Nf1nb qlb dn vss vss nmos_lvt l=20n nfin=1
Nf2p ql qlb vdd vdd pmos_lvt l=20n nfin=1
Nf2n ql qlb vss vss nmos_lvt l=20n nfin=1
* ref clock for the capture flip-flop: cn = refb, c = not refb
Nf3p c refb vdd vdd pmos_lvt l=20n nfin=1
Nf3n c refb vss vss nmos_lvt l=20n nfin=1
* clear pulse: k2 = ref delayed 4 gates, k7 = not ref delayed 9 gates;
* clrb = k2 nand k7 is low for 5 gate delays (about 25 ps) after each ref
* rising edge, long enough to flip the flag loop (needs ref low >= 40 ps)
Nk1p k1 c vdd vdd pmos_lvt l=20n nfin=1
Nk1n k1 c vss vss nmos_lvt l=20n nfin=1
Nk2p k2 k1 vdd vdd pmos_lvt l=20n nfin=1
Nk2n k2 k1 vss vss nmos_lvt l=20n nfin=1
Nk3p k3 k2 vdd vdd pmos_lvt l=20n nfin=1
Nk3n k3 k2 vss vss nmos_lvt l=20n nfin=1
Nk4p k4 k3 vdd vdd pmos_lvt l=20n nfin=1
Nk4n k4 k3 vss vss nmos_lvt l=20n nfin=1
Nk5p k5 k4 vdd vdd pmos_lvt l=20n nfin=1
Nk5n k5 k4 vss vss nmos_lvt l=20n nfin=1
Nk8p k8 k5 vdd vdd pmos_lvt l=20n nfin=1
Nk8n k8 k5 vss vss nmos_lvt l=20n nfin=1
Nk7p k7 k8 vdd vdd pmos_lvt l=20n nfin=1
Nk7n k7 k8 vss vss nmos_lvt l=20n nfin=1
Nk6pa clrb k2 vdd vdd pmos_lvt l=20n nfin=1
Nk6pb clrb k7 vdd vdd pmos_lvt l=20n nfin=1
Nk6na clrb k2 k6 vss nmos_lvt l=20n nfin=2
Nk6nb k6 k7 vss vss nmos_lvt l=20n nfin=2
* flag: flagb = not(en and (ql or (flag and clrb))); set dominates the clear
Nl1p flagb en vdd vdd pmos_lvt l=20n nfin=1
Nl2p l1 ql vdd vdd pmos_lvt l=20n nfin=2
Nl3p flagb flag l1 vdd pmos_lvt l=20n nfin=2
Nl4p flagb clrb l1 vdd pmos_lvt l=20n nfin=2
Nl1n flagb ql l2 vss nmos_lvt l=20n nfin=2
Nl2n flagb flag l3 vss nmos_lvt l=20n nfin=2
Nl3n l3 clrb l2 vss nmos_lvt l=20n nfin=2
Nl4n l2 en vss vss nmos_lvt l=20n nfin=2
Nl5p flag flagb vdd vdd pmos_lvt l=20n nfin=1
Nl5n flag flagb vss vss nmos_lvt l=20n nfin=1
* capture flip-flop (clocked inverters), reset by enb through the NORs
* master: open while ref low (c = 0, cn = 1)
Nm1p m1 flag vdd vdd pmos_lvt l=20n nfin=1
Nm2p mb c m1 vdd pmos_lvt l=20n nfin=1
Nm2n mb refb m2 vss nmos_lvt l=20n nfin=1
Nm1n m2 flag vss vss nmos_lvt l=20n nfin=1
* mm = not(mb or enb)
Nm3pa m3 enb vdd vdd pmos_lvt l=20n nfin=1
Nm3pb mm mb m3 vdd pmos_lvt l=20n nfin=1
Nm3na mm mb vss vss nmos_lvt l=20n nfin=1
Nm3nb mm enb vss vss nmos_lvt l=20n nfin=1
* master keeper: on while ref high
Nm4p m4 mm vdd vdd pmos_lvt l=20n nfin=1
Nm5p mb refb m4 vdd pmos_lvt l=20n nfin=1
Nm5n mb c m5 vss nmos_lvt l=20n nfin=1
Nm4n m5 mm vss vss nmos_lvt l=20n nfin=1
* slave: open while ref high
Ns1p s1 mm vdd vdd pmos_lvt l=20n nfin=1
Ns2p sb refb s1 vdd pmos_lvt l=20n nfin=1
Ns2n sb c s2 vss nmos_lvt l=20n nfin=1
Ns1n s2 mm vss vss nmos_lvt l=20n nfin=1
* qf = not(sb or enb)
Ns3pa s3 enb vdd vdd pmos_lvt l=20n nfin=1
Ns3pb qf sb s3 vdd pmos_lvt l=20n nfin=1
Ns3na qf sb vss vss nmos_lvt l=20n nfin=1
Ns3nb qf enb vss vss nmos_lvt l=20n nfin=1
* slave keeper: on while ref low
Ns4p s4 qf vdd vdd pmos_lvt l=20n nfin=1
Ns5p sb c s4 vdd pmos_lvt l=20n nfin=1
Ns5n sb refb s5 vss nmos_lvt l=20n nfin=1
Ns4n s5 qf vss vss nmos_lvt l=20n nfin=1
* output buffer (2-fin last stage drives the logic's input)
Nb1p fab qf vdd vdd pmos_lvt l=20n nfin=1
Nb1n fab qf vss vss nmos_lvt l=20n nfin=1
Nb2p fll_active fab vdd vdd pmos_lvt l=20n nfin=2
Nb2n fll_active fab vss vss nmos_lvt l=20n nfin=2

* ---- wire load on every driven net ----
Cw1 refb vss {0.15f*wire_scale*cap_scale}
Cw2 divb vss {0.15f*wire_scale*cap_scale}
Cw3 enb vss {0.15f*wire_scale*cap_scale}
Cw4 mub vss {0.15f*wire_scale*cap_scale}
Cw5 u1 vss {0.15f*wire_scale*cap_scale}
Cw6 u2 vss {0.15f*wire_scale*cap_scale}
Cw7 mu vss {0.15f*wire_scale*cap_scale}
Cw8 qub vss {0.15f*wire_scale*cap_scale}
Cw9 u3 vss {0.15f*wire_scale*cap_scale}
Cw10 u4 vss {0.15f*wire_scale*cap_scale}
Cw11 u5 vss {0.15f*wire_scale*cap_scale}
Cw12 qu vss {0.15f*wire_scale*cap_scale}
Cw13 mdb vss {0.15f*wire_scale*cap_scale}
Cw14 d1 vss {0.15f*wire_scale*cap_scale}
Cw15 d2 vss {0.15f*wire_scale*cap_scale}
Cw16 md vss {0.15f*wire_scale*cap_scale}
Cw17 qdb vss {0.15f*wire_scale*cap_scale}
Cw18 d3 vss {0.15f*wire_scale*cap_scale}
Cw19 d4 vss {0.15f*wire_scale*cap_scale}
Cw20 d5 vss {0.15f*wire_scale*cap_scale}
Cw21 qd vss {0.15f*wire_scale*cap_scale}
Cw22 x0 vss {0.15f*wire_scale*cap_scale}
Cw23 r0 vss {0.15f*wire_scale*cap_scale}
Cw24 x1 vss {0.15f*wire_scale*cap_scale}
Cw25 x2 vss {0.15f*wire_scale*cap_scale}
Cw26 x3 vss {0.15f*wire_scale*cap_scale}
Cw27 r3 vss {0.15f*wire_scale*cap_scale}
Cw28 rstb vss {0.15f*wire_scale*cap_scale}
Cw29 ua1 vss {0.15f*wire_scale*cap_scale}
Cw30 ua2 vss {0.15f*wire_scale*cap_scale}
Cw31 ua3 vss {0.15f*wire_scale*cap_scale}
Cw32 ua4 vss {0.15f*wire_scale*cap_scale}
Cw33 ua5 vss {0.15f*wire_scale*cap_scale}
Cw34 ua6 vss {0.15f*wire_scale*cap_scale}
Cw35 ua7 vss {0.15f*wire_scale*cap_scale}
Cw36 ua8 vss {0.15f*wire_scale*cap_scale}
Cw37 ua9 vss {0.15f*wire_scale*cap_scale}
Cw38 ua10 vss {0.15f*wire_scale*cap_scale}
Cw39 ua11 vss {0.15f*wire_scale*cap_scale}
Cw40 ua12 vss {0.15f*wire_scale*cap_scale}
Cw41 ua13 vss {0.15f*wire_scale*cap_scale}
Cw42 ua14 vss {0.15f*wire_scale*cap_scale}
Cw43 ua15 vss {0.15f*wire_scale*cap_scale}
Cw44 ua16 vss {0.15f*wire_scale*cap_scale}
Cw45 ua17 vss {0.15f*wire_scale*cap_scale}
Cw46 ua18 vss {0.15f*wire_scale*cap_scale}
Cw47 da1 vss {0.15f*wire_scale*cap_scale}
Cw48 da2 vss {0.15f*wire_scale*cap_scale}
Cw49 da3 vss {0.15f*wire_scale*cap_scale}
Cw50 da4 vss {0.15f*wire_scale*cap_scale}
Cw51 da5 vss {0.15f*wire_scale*cap_scale}
Cw52 da6 vss {0.15f*wire_scale*cap_scale}
Cw53 da7 vss {0.15f*wire_scale*cap_scale}
Cw54 da8 vss {0.15f*wire_scale*cap_scale}
Cw55 da9 vss {0.15f*wire_scale*cap_scale}
Cw56 da10 vss {0.15f*wire_scale*cap_scale}
Cw57 da11 vss {0.15f*wire_scale*cap_scale}
Cw58 da12 vss {0.15f*wire_scale*cap_scale}
Cw59 da13 vss {0.15f*wire_scale*cap_scale}
Cw60 da14 vss {0.15f*wire_scale*cap_scale}
Cw61 da15 vss {0.15f*wire_scale*cap_scale}
Cw62 da16 vss {0.15f*wire_scale*cap_scale}
Cw63 da17 vss {0.15f*wire_scale*cap_scale}
Cw64 da18 vss {0.15f*wire_scale*cap_scale}
Cw65 upb vss {0.15f*wire_scale*cap_scale}
Cw66 q1 vss {0.15f*wire_scale*cap_scale}
Cw67 up vss {0.15f*wire_scale*cap_scale}
Cw68 dnb vss {0.15f*wire_scale*cap_scale}
Cw69 q3 vss {0.15f*wire_scale*cap_scale}
Cw70 dn vss {0.15f*wire_scale*cap_scale}
Cw71 f1 vss {0.15f*wire_scale*cap_scale}
Cw72 qlb vss {0.15f*wire_scale*cap_scale}
Cw73 ql vss {0.15f*wire_scale*cap_scale}
Cw74 c vss {0.15f*wire_scale*cap_scale}
Cw75 k1 vss {0.15f*wire_scale*cap_scale}
Cw76 k2 vss {0.15f*wire_scale*cap_scale}
Cw77 k3 vss {0.15f*wire_scale*cap_scale}
Cw78 k4 vss {0.15f*wire_scale*cap_scale}
Cw79 k5 vss {0.15f*wire_scale*cap_scale}
Cw80 k8 vss {0.15f*wire_scale*cap_scale}
Cw81 k7 vss {0.15f*wire_scale*cap_scale}
Cw82 clrb vss {0.15f*wire_scale*cap_scale}
Cw83 k6 vss {0.15f*wire_scale*cap_scale}
Cw84 flagb vss {0.15f*wire_scale*cap_scale}
Cw85 l1 vss {0.15f*wire_scale*cap_scale}
Cw86 l2 vss {0.15f*wire_scale*cap_scale}
Cw87 l3 vss {0.15f*wire_scale*cap_scale}
Cw88 flag vss {0.15f*wire_scale*cap_scale}
Cw89 m1 vss {0.15f*wire_scale*cap_scale}
Cw90 mb vss {0.15f*wire_scale*cap_scale}
Cw91 m2 vss {0.15f*wire_scale*cap_scale}
Cw92 m3 vss {0.15f*wire_scale*cap_scale}
Cw93 mm vss {0.15f*wire_scale*cap_scale}
Cw94 m4 vss {0.15f*wire_scale*cap_scale}
Cw95 m5 vss {0.15f*wire_scale*cap_scale}
Cw96 s1 vss {0.15f*wire_scale*cap_scale}
Cw97 sb vss {0.15f*wire_scale*cap_scale}
Cw98 s2 vss {0.15f*wire_scale*cap_scale}
Cw99 s3 vss {0.15f*wire_scale*cap_scale}
Cw100 qf vss {0.15f*wire_scale*cap_scale}
Cw101 s4 vss {0.15f*wire_scale*cap_scale}
Cw102 s5 vss {0.15f*wire_scale*cap_scale}
Cw103 fab vss {0.15f*wire_scale*cap_scale}
Cw104 fll_active vss {0.15f*wire_scale*cap_scale}
.ends pfd_dz
