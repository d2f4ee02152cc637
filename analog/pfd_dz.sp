* pfd_dz -- PFD with a band-timed dead zone and fll_active, the FLL helper's input.
.subckt pfd_dz ref div en band4 band3 band2 band1 band0 up dn fll_active vdd vss

* ---- en complement, ref clock for the capture flip-flop, div dummy ----
Nebp enb en vdd vdd pmos_lvt l=20n nfin=1
Nebn enb en vss vss nmos_lvt l=20n nfin=1
* refb drives 8 gates of the clear and the capture flip-flop: 2 fins
Nrbp refb ref vdd vdd pmos_lvt l=20n nfin=2
Nrbn refb ref vss vss nmos_lvt l=20n nfin=2
* dummy: matches the 2+2 fins above plus ref's four 1-fin capture gates
Ndmp divx div vdd vdd pmos_lvt l=20n nfin=4
Ndmn divx div vss vss nmos_lvt l=20n nfin=4

* ---- flip-flop U (clk = ref) ----
* armed latch: a = not(rst or (ref and ab)); pull-up rst then (ref || ab)
Nua1p ua1 rst vdd vdd pmos_lvt l=20n nfin=2
Nua2p ua ref ua1 vdd pmos_lvt l=20n nfin=1
Nua3p ua uab ua1 vdd pmos_lvt l=20n nfin=1
Nua1n ua rst vss vss nmos_lvt l=20n nfin=1
Nua2n ua ref ua2 vss nmos_lvt l=20n nfin=2
Nua3n ua2 uab vss vss nmos_lvt l=20n nfin=2
Nua4p uab ua vdd vdd pmos_lvt l=20n nfin=1
Nua4n uab ua vss vss nmos_lvt l=20n nfin=1
* output latch: qub = not(a and (ref or qu)); timing edge: ref rise pulls
* qub low through a 2-high NMOS stack (2 fins)
Nuq1p qub ua vdd vdd pmos_lvt l=20n nfin=1
Nuq2p uq1 qu vdd vdd pmos_lvt l=20n nfin=1
Nuq3p qub ref uq1 vdd pmos_lvt l=20n nfin=1
Nuq1n qub ref uq2 vss nmos_lvt l=20n nfin=2
Nuq2n qub qu uq2 vss nmos_lvt l=20n nfin=2
Nuq3n uq2 ua vss vss nmos_lvt l=20n nfin=2
Nuq4p qu qub vdd vdd pmos_lvt l=20n nfin=1
Nuq4n qu qub vss vss nmos_lvt l=20n nfin=1

* ---- flip-flop D (clk = div): a copy of U ----
Nda1p da1 rst vdd vdd pmos_lvt l=20n nfin=2
Nda2p da div da1 vdd pmos_lvt l=20n nfin=1
Nda3p da dab da1 vdd pmos_lvt l=20n nfin=1
Nda1n da rst vss vss nmos_lvt l=20n nfin=1
Nda2n da div da2 vss nmos_lvt l=20n nfin=2
Nda3n da2 dab vss vss nmos_lvt l=20n nfin=2
Nda4p dab da vdd vdd pmos_lvt l=20n nfin=1
Nda4n dab da vss vss nmos_lvt l=20n nfin=1
Ndq1p qdb da vdd vdd pmos_lvt l=20n nfin=1
Ndq2p dq1 qd vdd vdd pmos_lvt l=20n nfin=1
Ndq3p qdb div dq1 vdd pmos_lvt l=20n nfin=1
Ndq1n qdb div dq2 vss nmos_lvt l=20n nfin=2
Ndq2n qdb qd dq2 vss nmos_lvt l=20n nfin=2
Ndq3n dq2 da vss vss nmos_lvt l=20n nfin=2
Ndq4p qd qdb vdd vdd pmos_lvt l=20n nfin=1
Ndq4n qd qdb vss vss nmos_lvt l=20n nfin=1

* ---- reset: rstx = not((qu and qd) or enb), rst = not rstx ----
Nr1pa r1 enb vdd vdd pmos_lvt l=20n nfin=2
Nr1pb rstx qu r1 vdd pmos_lvt l=20n nfin=2
Nr1pc rstx qd r1 vdd pmos_lvt l=20n nfin=2
Nr1na rstx qu r2 vss nmos_lvt l=20n nfin=2
Nr1nb r2 qd vss vss nmos_lvt l=20n nfin=2
Nr1nc rstx enb vss vss nmos_lvt l=20n nfin=1
* two more inverters (rd1, rd2) lengthen the reset by ~20 ps (tt): near the
* dead zone's edge the qualifier's latch resolves late, and the pulse it
* gives lasts from its decision to the reset, so the reset's length is the
* shortest pulse the pump can see (the dead zone is not set by it)
Nr3p rd1 rstx vdd vdd pmos_lvt l=20n nfin=1
Nr3n rd1 rstx vss vss nmos_lvt l=20n nfin=1
Nr4p rd2 rd1 vdd vdd pmos_lvt l=20n nfin=1
Nr4n rd2 rd1 vss vss nmos_lvt l=20n nfin=1
* rst drives the four a-latch reset gates: 2 fins
Nr2p rst rd2 vdd vdd pmos_lvt l=20n nfin=2
Nr2n rst rd2 vss vss nmos_lvt l=20n nfin=2

* ---- qualifiers: regenerating, timed from the ring's band ----
* leadu = qu and not qd (a NOR of qub and qd): high only while U has fired
* and D has not.  It charges ud through R1u into Cq(band); ud reaches the
* qualifier's threshold only if the lead lasts D, so D is an RC delay that
* follows the band as the ring's period does (D ~ T_vco/4), and the reset
* path takes no part: the lead ends when the other flip-flop fires, not at
* the reset.  The flip-flops are alike, so their clock-to-output delays
* cancel.  The lagging side's lead (qd and not qu) is never high but for
* the few ps between the two flip-flops' resets, far below D.
* upb = not(qu and (ud or up)): once ud crosses, up holds itself high until
* the PFD resets (qu falls), so a decision near the edge regenerates to a
* whole pulse (to the reset, about 75 ps at tt; shorter only within a few ps
* of the edge, where the decision resolves late) or to none.
* Lead NOR: PMOS 2 fins in series (about 10 kOhm, a third of R1u)
Nlu1 lu1 qub vdd vdd pmos_lvt l=20n nfin=2
Nlu2 leadu qd lu1 vdd pmos_lvt l=20n nfin=2
Nlu3 leadu qub vss vss nmos_lvt l=20n nfin=1
Nlu4 leadu qd vss vss nmos_lvt l=20n nfin=1
R1u leadu ud {30k*res_scale}
* qualifier latch: NMOS 2 fins (2 in series), PMOS 1 fin
Nq1a upb qu q1 vss nmos_lvt l=20n nfin=2
Nq1b q1 ud vss vss nmos_lvt l=20n nfin=2
Nq1c q1 up vss vss nmos_lvt l=20n nfin=2
Nq1d upb qu vdd vdd pmos_lvt l=20n nfin=1
Nq1e q2 ud vdd vdd pmos_lvt l=20n nfin=1
Nq1f upb up q2 vdd pmos_lvt l=20n nfin=1
* up drives the cp's switch NAND and the flag: 2-fin driver
Nq2p up upb vdd vdd pmos_lvt l=20n nfin=2
Nq2n up upb vss vss nmos_lvt l=20n nfin=2
Nld1 ld1 qdb vdd vdd pmos_lvt l=20n nfin=2
Nld2 leadd qu ld1 vdd pmos_lvt l=20n nfin=2
Nld3 leadd qdb vss vss nmos_lvt l=20n nfin=1
Nld4 leadd qu vss vss nmos_lvt l=20n nfin=1
R1d leadd dd {30k*res_scale}
Nq3a dnb qd q3 vss nmos_lvt l=20n nfin=2
Nq3b q3 dd vss vss nmos_lvt l=20n nfin=2
Nq3c q3 dn vss vss nmos_lvt l=20n nfin=2
Nq3d dnb qd vdd vdd pmos_lvt l=20n nfin=1
Nq3e q4 dd vdd vdd pmos_lvt l=20n nfin=1
Nq3f dnb dn q4 vdd pmos_lvt l=20n nfin=1
Nq4p dn dnb vdd vdd pmos_lvt l=20n nfin=2
Nq4n dn dnb vss vss nmos_lvt l=20n nfin=2
* band-switched capacitance on ud and dd: a fixed part (0.25 fF plus the
* gates and wire, about 2 units) and binary units of 0.128 fF in series with
* an NMOS switch (gate = band bit, 1 fin to 8 fins).  The ring's period
* grows about linearly with the band, T ~ 10.4 ps x (11.7 + band) at tt;
* D is a constant (the lead NOR and the latch's decision, ~20 ps) plus the
* RC's ramp: 30 kOhm x 0.128 fF gives 2.8 ps a band, T/4 grows 2.6-2.9 ps
* a band; both follow R*C over the corners.  Tuned on the pfd_cp sweep:
* D = 62 ps at tt band 12 (T/4 = 61.5), 110 at tt band 31 (116), 66 at ss
* band 7 (64), 60 at ff band 23 (63).
Cu0 ud vss {0.25f*cap_scale}
Cu1 ud xu0 {0.128f*cap_scale}
Cu2 ud xu1 {0.256f*cap_scale}
Cu3 ud xu2 {0.512f*cap_scale}
Cu4 ud xu3 {1.024f*cap_scale}
Cu5 ud xu4 {2.048f*cap_scale}
Nsu0 xu0 band0 vss vss nmos_lvt l=20n nfin=1
Nsu1 xu1 band1 vss vss nmos_lvt l=20n nfin=1
Nsu2 xu2 band2 vss vss nmos_lvt l=20n nfin=2
Nsu3 xu3 band3 vss vss nmos_lvt l=20n nfin=4
Nsu4 xu4 band4 vss vss nmos_lvt l=20n nfin=8
Cd0 dd vss {0.25f*cap_scale}
Cd1 dd xd0 {0.128f*cap_scale}
Cd2 dd xd1 {0.256f*cap_scale}
Cd3 dd xd2 {0.512f*cap_scale}
Cd4 dd xd3 {1.024f*cap_scale}
Cd5 dd xd4 {2.048f*cap_scale}
Nsd0 xd0 band0 vss vss nmos_lvt l=20n nfin=1
Nsd1 xd1 band1 vss vss nmos_lvt l=20n nfin=1
Nsd2 xd2 band2 vss vss nmos_lvt l=20n nfin=2
Nsd3 xd3 band3 vss vss nmos_lvt l=20n nfin=4
Nsd4 xd4 band4 vss vss nmos_lvt l=20n nfin=8

* plate keepers: an off plate rests at vss with ud and dd, so it holds no
* charge and needs no settling after a band change; 2 M keeps its RC
* (>= 0.5 ns at ff) far above the ~60 ps ramp
Rkxu0 xu0 vss {2meg*res_scale}
Rkxu1 xu1 vss {2meg*res_scale}
Rkxu2 xu2 vss {2meg*res_scale}
Rkxu3 xu3 vss {2meg*res_scale}
Rkxu4 xu4 vss {2meg*res_scale}
Rkxd0 xd0 vss {2meg*res_scale}
Rkxd1 xd1 vss {2meg*res_scale}
Rkxd2 xd2 vss {2meg*res_scale}
Rkxd3 xd3 vss {2meg*res_scale}
Rkxd4 xd4 vss {2meg*res_scale}

* ---- clear pulse: clr = not(refb or xc), xc = ref delayed by R2 C2 ----
* xc: pulled low fast (2 fins) while ref is low (40 ps is enough at ss),
* charged through R2 after the rising edge; clr is high from 2 gate delays
* after the edge until xc reaches the NOR's threshold: 44 ps wide at tt,
* ending 20 ps or more before a straddling dn pulse ends, at every corner
Nxp xr refb vdd vdd pmos_lvt l=20n nfin=1
R2 xr xc {11k*res_scale}
C2 xc vss {2f*cap_scale}
Nxn xc refb vss vss nmos_lvt l=20n nfin=2
Nc1pa c1 refb vdd vdd pmos_lvt l=20n nfin=2
Nc1pb clr xc c1 vdd pmos_lvt l=20n nfin=2
Nc1na clr refb vss vss nmos_lvt l=20n nfin=1
Nc1nb clr xc vss vss nmos_lvt l=20n nfin=1

* ---- flag: flag = not(enb or (upb and dnb and (flagb or clr))) ----
* set (up or dn high) wins over clr: no pull-down path while upb or dnb is low
Nl1p l1 enb vdd vdd pmos_lvt l=20n nfin=2
Nl2p flag upb l1 vdd pmos_lvt l=20n nfin=2
Nl3p flag dnb l1 vdd pmos_lvt l=20n nfin=2
Nl4p l2 flagb l1 vdd pmos_lvt l=20n nfin=1
Nl5p flag clr l2 vdd pmos_lvt l=20n nfin=1
Nl1n flag enb vss vss nmos_lvt l=20n nfin=1
Nl2n flag upb l3 vss nmos_lvt l=20n nfin=2
Nl3n l3 dnb l4 vss nmos_lvt l=20n nfin=2
Nl4n l4 flagb vss vss nmos_lvt l=20n nfin=2
Nl5n l4 clr vss vss nmos_lvt l=20n nfin=2
Nl6p flagb flag vdd vdd pmos_lvt l=20n nfin=1
Nl6n flagb flag vss vss nmos_lvt l=20n nfin=1

* ---- capture flip-flop ----
* master, open while ref is low: mb = not flag.  Its pull-up is gated by ref
* itself, so it is shut at the edge, 3 gate delays before clr can drop flag.
Nm1p m1 flag vdd vdd pmos_lvt l=20n nfin=1
Nm2p mb ref m1 vdd pmos_lvt l=20n nfin=1
Nm2n mb refb m2 vss nmos_lvt l=20n nfin=1
Nm1n m2 flag vss vss nmos_lvt l=20n nfin=1
Nm3p mm mb vdd vdd pmos_lvt l=20n nfin=1
Nm3n mm mb vss vss nmos_lvt l=20n nfin=1
* en low: mb pulled high (master reads "no pulse"), whatever ref does, so
* the capture starts empty when en rises; without it the master kept its
* operating-point state while ref was high and fll_active rose at enable
* with no pulse (note hold-fll-active-at-enable).  2 fins: overturns the
* keeper's two 1-fin NMOS in series.
Nm6p mb en vdd vdd pmos_lvt l=20n nfin=2
* master keeper, on while ref is high
Nm4p m4 mm vdd vdd pmos_lvt l=20n nfin=1
Nm5p mb refb m4 vdd pmos_lvt l=20n nfin=1
Nm5n mb ref m5 vss nmos_lvt l=20n nfin=1
Nm4n m5 mm vss vss nmos_lvt l=20n nfin=1
* slave, open while ref is high: sb = not mm
Ns1p s1 mm vdd vdd pmos_lvt l=20n nfin=1
Ns2p sb refb s1 vdd pmos_lvt l=20n nfin=1
Ns2n sb ref s2 vss nmos_lvt l=20n nfin=1
Ns1n s2 mm vss vss nmos_lvt l=20n nfin=1
* fll_active = not(sb or enb): drives the logic's input, 2 fins
Ns3pa s3 enb vdd vdd pmos_lvt l=20n nfin=2
Ns3pb fll_active sb s3 vdd pmos_lvt l=20n nfin=2
Ns3na fll_active sb vss vss nmos_lvt l=20n nfin=2
Ns3nb fll_active enb vss vss nmos_lvt l=20n nfin=2
* slave keeper, on while ref is low
Ns4p s4 fll_active vdd vdd pmos_lvt l=20n nfin=1
Ns5p sb ref s4 vdd pmos_lvt l=20n nfin=1
Ns5n sb refb s5 vss nmos_lvt l=20n nfin=1
Ns4n s5 fll_active vss vss nmos_lvt l=20n nfin=1

* ---- wire load on every driven net ----
Cw1 enb vss {0.15f*wire_scale*cap_scale}
Cw2 refb vss {0.15f*wire_scale*cap_scale}
Cw3 divx vss {0.15f*wire_scale*cap_scale}
Cw4 ua1 vss {0.15f*wire_scale*cap_scale}
Cw5 ua vss {0.15f*wire_scale*cap_scale}
Cw6 ua2 vss {0.15f*wire_scale*cap_scale}
Cw7 uab vss {0.15f*wire_scale*cap_scale}
Cw8 qub vss {0.15f*wire_scale*cap_scale}
Cw9 uq1 vss {0.15f*wire_scale*cap_scale}
Cw10 uq2 vss {0.15f*wire_scale*cap_scale}
Cw11 qu vss {0.15f*wire_scale*cap_scale}
Cw12 da1 vss {0.15f*wire_scale*cap_scale}
Cw13 da vss {0.15f*wire_scale*cap_scale}
Cw14 da2 vss {0.15f*wire_scale*cap_scale}
Cw15 dab vss {0.15f*wire_scale*cap_scale}
Cw16 qdb vss {0.15f*wire_scale*cap_scale}
Cw17 dq1 vss {0.15f*wire_scale*cap_scale}
Cw18 dq2 vss {0.15f*wire_scale*cap_scale}
Cw19 qd vss {0.15f*wire_scale*cap_scale}
Cw20 r1 vss {0.15f*wire_scale*cap_scale}
Cw21 r2 vss {0.15f*wire_scale*cap_scale}
Cw22 rstx vss {0.15f*wire_scale*cap_scale}
Cw23 rst vss {0.15f*wire_scale*cap_scale}
Cw65 rd1 vss {0.15f*wire_scale*cap_scale}
Cw66 rd2 vss {0.15f*wire_scale*cap_scale}
Cw24 ud vss {0.15f*wire_scale*cap_scale}
Cw25 upb vss {0.15f*wire_scale*cap_scale}
Cw26 q1 vss {0.15f*wire_scale*cap_scale}
Cw27 up vss {0.15f*wire_scale*cap_scale}
Cw28 dd vss {0.15f*wire_scale*cap_scale}
Cw29 dnb vss {0.15f*wire_scale*cap_scale}
Cw30 q3 vss {0.15f*wire_scale*cap_scale}
Cw31 dn vss {0.15f*wire_scale*cap_scale}
Cw32 xr vss {0.15f*wire_scale*cap_scale}
Cw33 xc vss {0.15f*wire_scale*cap_scale}
Cw34 c1 vss {0.15f*wire_scale*cap_scale}
Cw35 clr vss {0.15f*wire_scale*cap_scale}
Cw36 l1 vss {0.15f*wire_scale*cap_scale}
Cw37 l2 vss {0.15f*wire_scale*cap_scale}
Cw38 l3 vss {0.15f*wire_scale*cap_scale}
Cw39 l4 vss {0.15f*wire_scale*cap_scale}
Cw40 flag vss {0.15f*wire_scale*cap_scale}
Cw41 flagb vss {0.15f*wire_scale*cap_scale}
Cw42 m1 vss {0.15f*wire_scale*cap_scale}
Cw43 mb vss {0.15f*wire_scale*cap_scale}
Cw44 m2 vss {0.15f*wire_scale*cap_scale}
Cw45 mm vss {0.15f*wire_scale*cap_scale}
Cw46 m4 vss {0.15f*wire_scale*cap_scale}
Cw47 m5 vss {0.15f*wire_scale*cap_scale}
Cw48 s1 vss {0.15f*wire_scale*cap_scale}
Cw49 sb vss {0.15f*wire_scale*cap_scale}
Cw50 s2 vss {0.15f*wire_scale*cap_scale}
Cw51 s3 vss {0.15f*wire_scale*cap_scale}
Cw52 fll_active vss {0.15f*wire_scale*cap_scale}
Cw53 s4 vss {0.15f*wire_scale*cap_scale}
Cw54 s5 vss {0.15f*wire_scale*cap_scale}
Cw55 q2 vss {0.15f*wire_scale*cap_scale}
Cw56 q4 vss {0.15f*wire_scale*cap_scale}
Cwxu0 xu0 vss {0.15f*wire_scale*cap_scale}
Cwxd0 xd0 vss {0.15f*wire_scale*cap_scale}
Cwxu1 xu1 vss {0.15f*wire_scale*cap_scale}
Cwxd1 xd1 vss {0.15f*wire_scale*cap_scale}
Cwxu2 xu2 vss {0.15f*wire_scale*cap_scale}
Cwxd2 xd2 vss {0.15f*wire_scale*cap_scale}
Cwxu3 xu3 vss {0.15f*wire_scale*cap_scale}
Cwxd3 xd3 vss {0.15f*wire_scale*cap_scale}
Cwxu4 xu4 vss {0.15f*wire_scale*cap_scale}
Cwxd4 xd4 vss {0.15f*wire_scale*cap_scale}
Cw61 lu1 vss {0.15f*wire_scale*cap_scale}
Cw62 leadu vss {0.15f*wire_scale*cap_scale}
Cw63 ld1 vss {0.15f*wire_scale*cap_scale}
Cw64 leadd vss {0.15f*wire_scale*cap_scale}
.ends pfd_dz
