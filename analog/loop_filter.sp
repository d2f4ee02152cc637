* loop_filter -- second-order passive differential loop filter with a held preset ladder.
.subckt loop_filter vcp vcn hold vsel2 vsel1 vsel0 vdd vss
* --- filter (the block notes give Zd and the ladder's code table)
* series R: the zero at 1 MHz with C1
R1 vcp x {10k*res_scale}
* integrating C, floating x -> vcn: 160 ns with R
C1 x vcn {16p*cap_scale}
* ripple C: the pole at 27 MHz
C2 vcp vcn {0.6p*cap_scale}
* --- hold and the ladder enable
* hb = !hold, minimum: loads hs's and hd's inputs, 11 fins
Ni1p hb hold vdd vdd pmos_lvt l=20n nfin=1
Ni1n hb hold vss vss nmos_lvt l=20n nfin=1
* hs = hold, 6/3 fins: the three filter switches' 200 lvt fins (~7 fF) in ~30 ps
Nh1p hs hb vdd vdd pmos_lvt l=20n nfin=6
Nh1n hs hb vss vss nmos_lvt l=20n nfin=3
* hd = hold, minimum: a delay stage, the ladder turns off 2 stages after the filter switches
Ni4p hd hb vdd vdd pmos_lvt l=20n nfin=1
Ni4n hd hb vss vss nmos_lvt l=20n nfin=1
* hd2 = !hold, minimum: the second delay stage, loads le's 6 fins
Ni5p hd2 hd vdd vdd pmos_lvt l=20n nfin=1
Ni5n hd2 hd vss vss nmos_lvt l=20n nfin=1
* le = hold, 4/2 fins: the 160-fin ladder NMOS and leb's 8 fins
Ni6p le hd2 vdd vdd pmos_lvt l=20n nfin=4
Ni6n le hd2 vss vss nmos_lvt l=20n nfin=2
* leb = !hold, 4/4 fins: the 200-fin ladder PMOS
Ni7p leb le vdd vdd pmos_lvt l=20n nfin=4
Ni7n leb le vss vss nmos_lvt l=20n nfin=4
* --- select decode, without hold: with the ladder off every tap sits within 0.2 mV of vdd/2
* s2b = !vsel2, 8/4 fins: four NOR inputs of codes 1xx and s2t, 100 fins
Ni8p s2b vsel2 vdd vdd pmos_lvt l=20n nfin=8
Ni8n s2b vsel2 vss vss nmos_lvt l=20n nfin=4
* s2t = vsel2, 8/4 fins: four NOR inputs of codes 0xx, 88 fins
Ni9p s2t s2b vdd vdd pmos_lvt l=20n nfin=8
Ni9n s2t s2b vss vss nmos_lvt l=20n nfin=4
* s1b = !vsel1, 2/2 fins: two NAND inputs, 24 fins
Ni2p s1b vsel1 vdd vdd pmos_lvt l=20n nfin=2
Ni2n s1b vsel1 vss vss nmos_lvt l=20n nfin=2
* s0b = !vsel0, 2/2 fins: two NAND inputs, 24 fins
Ni3p s0b vsel0 vdd vdd pmos_lvt l=20n nfin=2
Ni3n s0b vsel0 vss vss nmos_lvt l=20n nfin=2
* q00 = NAND(vsel1 = 0, vsel0 = 0), 4 up, 8 + 8 down: two NOR inputs, 44 fins
Nq00pa q00 s1b vdd vdd pmos_lvt l=20n nfin=4
Nq00pb q00 s0b vdd vdd pmos_lvt l=20n nfin=4
Nq00na q00 s1b q00m vss nmos_lvt l=20n nfin=8
Nq00nb q00m s0b vss vss nmos_lvt l=20n nfin=8
* q01 = NAND(vsel1 = 0, vsel0 = 1), 4 up, 8 + 8 down: two NOR inputs, 44 fins
Nq01pa q01 s1b vdd vdd pmos_lvt l=20n nfin=4
Nq01pb q01 vsel0 vdd vdd pmos_lvt l=20n nfin=4
Nq01na q01 s1b q01m vss nmos_lvt l=20n nfin=8
Nq01nb q01m vsel0 vss vss nmos_lvt l=20n nfin=8
* q10 = NAND(vsel1 = 1, vsel0 = 0), 4 up, 8 + 8 down: two NOR inputs, 44 fins
Nq10pa q10 vsel1 vdd vdd pmos_lvt l=20n nfin=4
Nq10pb q10 s0b vdd vdd pmos_lvt l=20n nfin=4
Nq10na q10 vsel1 q10m vss nmos_lvt l=20n nfin=8
Nq10nb q10m s0b vss vss nmos_lvt l=20n nfin=8
* q11 = NAND(vsel1 = 1, vsel0 = 1), 4 up, 8 + 8 down: two NOR inputs, 44 fins
Nq11pa q11 vsel1 vdd vdd pmos_lvt l=20n nfin=4
Nq11pb q11 vsel0 vdd vdd pmos_lvt l=20n nfin=4
Nq11na q11 vsel1 q11m vss nmos_lvt l=20n nfin=8
Nq11nb q11m vsel0 vss vss nmos_lvt l=20n nfin=8
* g000 = NOR(q00, s2t), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng0pa g0m s2t vdd vdd pmos_lvt l=20n nfin=16
Ng0pb g000 q00 g0m vdd pmos_lvt l=20n nfin=16
Ng0na g000 q00 vss vss nmos_lvt l=20n nfin=6
Ng0nb g000 s2t vss vss nmos_lvt l=20n nfin=6
* g001 = NOR(q01, s2t), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng1pa g1m s2t vdd vdd pmos_lvt l=20n nfin=16
Ng1pb g001 q01 g1m vdd pmos_lvt l=20n nfin=16
Ng1na g001 q01 vss vss nmos_lvt l=20n nfin=6
Ng1nb g001 s2t vss vss nmos_lvt l=20n nfin=6
* g010 = NOR(q10, s2t), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng2pa g2m s2t vdd vdd pmos_lvt l=20n nfin=16
Ng2pb g010 q10 g2m vdd pmos_lvt l=20n nfin=16
Ng2na g010 q10 vss vss nmos_lvt l=20n nfin=6
Ng2nb g010 s2t vss vss nmos_lvt l=20n nfin=6
* g011 = NOR(q11, s2t), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng3pa g3m s2t vdd vdd pmos_lvt l=20n nfin=16
Ng3pb g011 q11 g3m vdd pmos_lvt l=20n nfin=16
Ng3na g011 q11 vss vss nmos_lvt l=20n nfin=6
Ng3nb g011 s2t vss vss nmos_lvt l=20n nfin=6
* g100 = NOR(q00, s2b), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng4pa g4m s2b vdd vdd pmos_lvt l=20n nfin=16
Ng4pb g100 q00 g4m vdd pmos_lvt l=20n nfin=16
Ng4na g100 q00 vss vss nmos_lvt l=20n nfin=6
Ng4nb g100 s2b vss vss nmos_lvt l=20n nfin=6
* g101 = NOR(q01, s2b), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng5pa g5m s2b vdd vdd pmos_lvt l=20n nfin=16
Ng5pb g101 q01 g5m vdd pmos_lvt l=20n nfin=16
Ng5na g101 q01 vss vss nmos_lvt l=20n nfin=6
Ng5nb g101 s2b vss vss nmos_lvt l=20n nfin=6
* g110 = NOR(q10, s2b), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng6pa g6m s2b vdd vdd pmos_lvt l=20n nfin=16
Ng6pb g110 q10 g6m vdd pmos_lvt l=20n nfin=16
Ng6na g110 q10 vss vss nmos_lvt l=20n nfin=6
Ng6nb g110 s2b vss vss nmos_lvt l=20n nfin=6
* g111 = NOR(q11, s2b), 16 + 16 up, 6 + 6 down: 2 x 512 slvt fins (~28 fF) in ~30 ps
Ng7pa g7m s2b vdd vdd pmos_lvt l=20n nfin=16
Ng7pb g111 q11 g7m vdd pmos_lvt l=20n nfin=16
Ng7na g111 q11 vss vss nmos_lvt l=20n nfin=6
Ng7nb g111 s2b vss vss nmos_lvt l=20n nfin=6
* --- ladder, on only while hold is high: taps tpK, tnK at vdd/2 +- K dV/8, dV = vdd/7
* top enable, 200 fins: ~35 Ohm (tt), the rest of the 360 Ohm end
Nlp lt leb vdd vdd pmos_lvt l=20n nfin=200
* top end, 325 Ohm: with the switch 360 Ohm, vdd/2 - dV/2 (vdd x 360/840)
Rlt lt tp4 {325*res_scale}
* 8 x 15 Ohm, dV/8 a unit; 0.83 mA in all: at 0.55 mA the 0.2 V step took 63.6 ns at ss
Rl1 tp4 tp3 {15*res_scale}
Rl2 tp3 tp2 {15*res_scale}
Rl3 tp2 tp1 {15*res_scale}
Rl4 tp1 tm {15*res_scale}
Rl5 tm tn1 {15*res_scale}
Rl6 tn1 tn2 {15*res_scale}
Rl7 tn2 tn3 {15*res_scale}
Rl8 tn3 tn4 {15*res_scale}
* bottom end, 330 Ohm: with the NMOS switch 360 Ohm, as the top
Rlb tn4 lb {330*res_scale}
* bottom enable, 160 fins: ~30 Ohm (tt)
Nln lb le vss vss nmos_lvt l=20n nfin=160
* keepers: with the ladder off, every tap at vdd/2 (0.7 V / 240 k ~ 3 uA)
Rk1 vdd tp4 {120k*res_scale}
Rk2 tn4 vss {120k*res_scale}
* --- mux: sp on tap +K, sn on tap -K (Vc = K dV/4); slvt, off the filter nodes: leakage is free
* 000: mid, C1 empty (K = 0); 512 fins, 15 to 30 Ohm (tt, ss); 256 took the 0.2 V step to 59.8 ns
Nmp0 sp g000 tm vss nmos_slvt l=20n nfin=512
Nmn0 sn g000 tm vss nmos_slvt l=20n nfin=512
* 001: +dV, the upper trim point (K = 4); 512 fins, as 000
Nmp1 sp g001 tp4 vss nmos_slvt l=20n nfin=512
Nmn1 sn g001 tn4 vss nmos_slvt l=20n nfin=512
* 010: -dV, the lower trim point (K = -4); 512 fins, as 000
Nmp2 sp g010 tn4 vss nmos_slvt l=20n nfin=512
Nmn2 sn g010 tp4 vss nmos_slvt l=20n nfin=512
* 011: -3dV/4 (K = -3); 512 fins, as 000
Nmp3 sp g011 tn3 vss nmos_slvt l=20n nfin=512
Nmn3 sn g011 tp3 vss nmos_slvt l=20n nfin=512
* 100: +dV/4 (K = 1); 512 fins, as 000
Nmp4 sp g100 tp1 vss nmos_slvt l=20n nfin=512
Nmn4 sn g100 tn1 vss nmos_slvt l=20n nfin=512
* 101: +dV/2 (K = 2); 512 fins, as 000
Nmp5 sp g101 tp2 vss nmos_slvt l=20n nfin=512
Nmn5 sn g101 tn2 vss nmos_slvt l=20n nfin=512
* 110: -dV/4 (K = -1); 512 fins, as 000
Nmp6 sp g110 tn1 vss nmos_slvt l=20n nfin=512
Nmn6 sn g110 tp1 vss nmos_slvt l=20n nfin=512
* 111: -dV/2 (K = -2); 512 fins, as 000
Nmp7 sp g111 tn2 vss nmos_slvt l=20n nfin=512
Nmn7 sn g111 tp2 vss nmos_slvt l=20n nfin=512
* --- filter switches, lvt: ~9.3 pA a fin off at ss, so the 1 nA limit allows ~108 fins a side
* vcp: the gm's sub-uA current and C2's charge, 16 fins: ~1.1 k (tt), 0.7 mV at 0.6 uA
Nsp vcp hs sp vss nmos_lvt l=20n nfin=16
* x: C1's charge, 88 fins: 0.19 k (tt), 0.25 k (ss) at +dV/2; with Sp 104 fins, 0.96 nA (ss)
Nsx x hs sp vss nmos_lvt l=20n nfin=88
* vcn: C1's charge, 96 fins: 0.11 k (tt), 0.16 k (ss) at -dV/2; 0.89 nA (ss)
Nsn vcn hs sn vss nmos_lvt l=20n nfin=96
* --- wire loads on every driven net
Cw1 x vss {0.15f*wire_scale*cap_scale}
Cw2 vcp vss {0.15f*wire_scale*cap_scale}
Cw3 vcn vss {0.15f*wire_scale*cap_scale}
Cw4 hb vss {0.15f*wire_scale*cap_scale}
Cw5 hs vss {0.15f*wire_scale*cap_scale}
Cw6 hd vss {0.15f*wire_scale*cap_scale}
Cw7 hd2 vss {0.15f*wire_scale*cap_scale}
Cw8 le vss {0.15f*wire_scale*cap_scale}
Cw9 leb vss {0.15f*wire_scale*cap_scale}
Cw10 s2b vss {0.15f*wire_scale*cap_scale}
Cw11 s2t vss {0.15f*wire_scale*cap_scale}
Cw12 s1b vss {0.15f*wire_scale*cap_scale}
Cw13 s0b vss {0.15f*wire_scale*cap_scale}
Cw14 q00 vss {0.15f*wire_scale*cap_scale}
Cw15 q01 vss {0.15f*wire_scale*cap_scale}
Cw16 q10 vss {0.15f*wire_scale*cap_scale}
Cw17 q11 vss {0.15f*wire_scale*cap_scale}
Cw18 q00m vss {0.15f*wire_scale*cap_scale}
Cw19 q01m vss {0.15f*wire_scale*cap_scale}
Cw20 q10m vss {0.15f*wire_scale*cap_scale}
Cw21 q11m vss {0.15f*wire_scale*cap_scale}
Cw22 g000 vss {0.15f*wire_scale*cap_scale}
Cw23 g001 vss {0.15f*wire_scale*cap_scale}
Cw24 g010 vss {0.15f*wire_scale*cap_scale}
Cw25 g011 vss {0.15f*wire_scale*cap_scale}
Cw26 g100 vss {0.15f*wire_scale*cap_scale}
Cw27 g101 vss {0.15f*wire_scale*cap_scale}
Cw28 g110 vss {0.15f*wire_scale*cap_scale}
Cw29 g111 vss {0.15f*wire_scale*cap_scale}
Cw30 g0m vss {0.15f*wire_scale*cap_scale}
Cw31 g1m vss {0.15f*wire_scale*cap_scale}
Cw32 g2m vss {0.15f*wire_scale*cap_scale}
Cw33 g3m vss {0.15f*wire_scale*cap_scale}
Cw34 g4m vss {0.15f*wire_scale*cap_scale}
Cw35 g5m vss {0.15f*wire_scale*cap_scale}
Cw36 g6m vss {0.15f*wire_scale*cap_scale}
Cw37 g7m vss {0.15f*wire_scale*cap_scale}
Cw38 lt vss {0.15f*wire_scale*cap_scale}
Cw39 tp4 vss {0.15f*wire_scale*cap_scale}
Cw40 tp3 vss {0.15f*wire_scale*cap_scale}
Cw41 tp2 vss {0.15f*wire_scale*cap_scale}
Cw42 tp1 vss {0.15f*wire_scale*cap_scale}
Cw43 tm vss {0.15f*wire_scale*cap_scale}
Cw44 tn1 vss {0.15f*wire_scale*cap_scale}
Cw45 tn2 vss {0.15f*wire_scale*cap_scale}
Cw46 tn3 vss {0.15f*wire_scale*cap_scale}
Cw47 tn4 vss {0.15f*wire_scale*cap_scale}
Cw48 lb vss {0.15f*wire_scale*cap_scale}
Cw49 sp vss {0.15f*wire_scale*cap_scale}
Cw50 sn vss {0.15f*wire_scale*cap_scale}
.ends loop_filter
