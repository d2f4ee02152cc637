* loop_filter -- second-order passive differential loop filter with hold.
.subckt loop_filter vcp vcn hold vsel1 vsel0 vdd vss
* --- filter
R1 vcp x {10k*res_scale}
C1 x vcn {16p*cap_scale}
C2 vcp vcn {0.6p*cap_scale}
* --- input inverters (minimum): hb = !hold, s1b = !vsel1, s0b = !vsel0
Ni1p hb hold vdd vdd pmos_lvt l=20n nfin=1
Ni1n hb hold vss vss nmos_lvt l=20n nfin=1
Ni2p s1b vsel1 vdd vdd pmos_lvt l=20n nfin=1
Ni2n s1b vsel1 vss vss nmos_lvt l=20n nfin=1
Ni3p s0b vsel0 vdd vdd pmos_lvt l=20n nfin=1
Ni3n s0b vsel0 vss vss nmos_lvt l=20n nfin=1
* --- filter-switch gate hs = hold (two stages; drives 208 fins)
Nh1p hs hb vdd vdd pmos_lvt l=20n nfin=6
Nh1n hs hb vss vss nmos_lvt l=20n nfin=3
* --- ladder enable, four and five stages after hold, so the taps stay up
*     until the filter switches (two stages) have opened on release:
*     hd = hold, hd2 = !hold, le = hold (NMOS), leb = !hold (PMOS)
Ni4p hd hb vdd vdd pmos_lvt l=20n nfin=1
Ni4n hd hb vss vss nmos_lvt l=20n nfin=1
Ni5p hd2 hd vdd vdd pmos_lvt l=20n nfin=1
Ni5n hd2 hd vss vss nmos_lvt l=20n nfin=1
Ni6p le hd2 vdd vdd pmos_lvt l=20n nfin=4
Ni6n le hd2 vss vss nmos_lvt l=20n nfin=2
Ni7p leb le vdd vdd pmos_lvt l=20n nfin=4
Ni7n leb le vss vss nmos_lvt l=20n nfin=4
* --- decode: n01 = NAND(hold, !vsel1, vsel0), n10 = NAND(hold, vsel1, !vsel0)
*     g01 = !n01, g10 = !n10, gmid = n01 & n10 (also high while hold is low)
Na1p n01 hold vdd vdd pmos_lvt l=20n nfin=1
Na2p n01 s1b vdd vdd pmos_lvt l=20n nfin=1
Na3p n01 vsel0 vdd vdd pmos_lvt l=20n nfin=1
Na1n n01 hold a1 vss nmos_lvt l=20n nfin=2
Na2n a1 s1b a2 vss nmos_lvt l=20n nfin=2
Na3n a2 vsel0 vss vss nmos_lvt l=20n nfin=2
Nb1p n10 hold vdd vdd pmos_lvt l=20n nfin=1
Nb2p n10 vsel1 vdd vdd pmos_lvt l=20n nfin=1
Nb3p n10 s0b vdd vdd pmos_lvt l=20n nfin=1
Nb1n n10 hold b1 vss nmos_lvt l=20n nfin=2
Nb2n b1 vsel1 b2 vss nmos_lvt l=20n nfin=2
Nb3n b2 s0b vss vss nmos_lvt l=20n nfin=2
Nc1p nmid n01 vdd vdd pmos_lvt l=20n nfin=1
Nc2p nmid n10 vdd vdd pmos_lvt l=20n nfin=1
Nc1n nmid n01 c1 vss nmos_lvt l=20n nfin=2
Nc2n c1 n10 vss vss nmos_lvt l=20n nfin=2
* mux-gate drivers (each gate line carries 2 x 256 fins)
Ng1p g01 n01 vdd vdd pmos_lvt l=20n nfin=12
Ng1n g01 n01 vss vss nmos_lvt l=20n nfin=6
Ng2p g10 n10 vdd vdd pmos_lvt l=20n nfin=12
Ng2n g10 n10 vss vss nmos_lvt l=20n nfin=6
Ng3p gmid nmid vdd vdd pmos_lvt l=20n nfin=12
Ng3n gmid nmid vss vss nmos_lvt l=20n nfin=6
* --- ladder 6:1:1:6: 60 Ohm a unit; the end resistors give up the enable
*     switches' ~35 Ohm each (tt).  ~0.84 k in all: 0.8 mA while hold is high;
*     differential tap resistance 120 || 720 ~ 0.1 k.
Nlp lt leb vdd vdd pmos_lvt l=20n nfin=200
Rlt lt th {325*res_scale}
Rl1 th tm {60*res_scale}
Rl2 tm tl {60*res_scale}
Rlb tl lb {330*res_scale}
Nln lb le vss vss nmos_lvt l=20n nfin=160
* keepers: hold the taps at vdd/2 when the ladder is off (0.7 V / 240 k ~ 3 uA)
Rk1 vdd th {120k*res_scale}
Rk2 tl vss {120k*res_scale}
* --- mux (slvt, 256 fins: ~45 Ohm at mid-rail, tt); off the filter nodes,
*     so its leakage costs nothing; it and the ladder are made stiff instead.
Nmph sp g01 th vss nmos_slvt l=20n nfin=256
Nmpm sp gmid tm vss nmos_slvt l=20n nfin=256
Nmpl sp g10 tl vss nmos_slvt l=20n nfin=256
Nmnl sn g01 tl vss nmos_slvt l=20n nfin=256
Nmnm sn gmid tm vss nmos_slvt l=20n nfin=256
Nmnh sn g10 th vss nmos_slvt l=20n nfin=256
* --- filter switches (lvt; ~22 k a fin at tt, ~31 k at ss, at vdd/2 + 0.05 V;
*     off: ~9 pA a fin at ss, node at 0.2 V, tap side at vdd/2).  The
*     leakage limit (1 nA at ss, Vc = +-0.3 V) allows ~110 fins a side.
*     Sx and Sn carry C1's charge: 72 and 96 fins (~0.3 k, ~0.23 k tt).
*     Sp carries only the disturbing current and C2's: 32 fins (~0.7 k tt,
*     3.5 mV for 5 uA).  vcp side 104 fins (Sp + Sx via R), vcn side 96.
Nsp vcp hs sp vss nmos_lvt l=20n nfin=32
Nsx x hs sp vss nmos_lvt l=20n nfin=72
Nsn vcn hs sn vss nmos_lvt l=20n nfin=96
* --- wire loads on every driven net
Cw1 x vss {0.15f*wire_scale*cap_scale}
Cw2 vcp vss {0.15f*wire_scale*cap_scale}
Cw3 vcn vss {0.15f*wire_scale*cap_scale}
Cw4 hb vss {0.15f*wire_scale*cap_scale}
Cw5 s1b vss {0.15f*wire_scale*cap_scale}
Cw6 s0b vss {0.15f*wire_scale*cap_scale}
Cw7 hd vss {0.15f*wire_scale*cap_scale}
Cw8 hd2 vss {0.15f*wire_scale*cap_scale}
Cw9 le vss {0.15f*wire_scale*cap_scale}
Cw10 leb vss {0.15f*wire_scale*cap_scale}
Cw11 hs vss {0.15f*wire_scale*cap_scale}
Cw12 n01 vss {0.15f*wire_scale*cap_scale}
Cw13 n10 vss {0.15f*wire_scale*cap_scale}
Cw14 nmid vss {0.15f*wire_scale*cap_scale}
Cw15 a1 vss {0.15f*wire_scale*cap_scale}
Cw16 a2 vss {0.15f*wire_scale*cap_scale}
Cw17 b1 vss {0.15f*wire_scale*cap_scale}
Cw18 b2 vss {0.15f*wire_scale*cap_scale}
Cw19 c1 vss {0.15f*wire_scale*cap_scale}
Cw20 g01 vss {0.15f*wire_scale*cap_scale}
Cw21 g10 vss {0.15f*wire_scale*cap_scale}
Cw22 gmid vss {0.15f*wire_scale*cap_scale}
Cw23 lt vss {0.15f*wire_scale*cap_scale}
Cw24 th vss {0.15f*wire_scale*cap_scale}
Cw25 tm vss {0.15f*wire_scale*cap_scale}
Cw26 tl vss {0.15f*wire_scale*cap_scale}
Cw27 lb vss {0.15f*wire_scale*cap_scale}
Cw28 sp vss {0.15f*wire_scale*cap_scale}
Cw29 sn vss {0.15f*wire_scale*cap_scale}
.ends loop_filter
