* swing_bias -- ring tail bias: cells' I*RL = 0.236 vdd + a PTAT term, 0.205 V swing at 4 GHz
.subckt swing_bias en itail vdd vss
* enable
Nienp enb en vdd vdd pmos_lvt l=20n nfin=1
Nienn enb en vss vss nmos_lvt l=20n nfin=1

* target: vdd - ref = vdd Rsa/(Rsa+Rsr) + I(Npk) (Rsa||Rsr), 0.279 / 0.301 / 0.272 V
* at tt / ss / ff, the I*R that gives the set swing in the band nearest 4 GHz
* 16-fin head switch: < 2 mV drop, which scales every tap alike
Nsw rtop enb vdd vdd pmos_lvt l=20n nfin=16
* 0.236 of vdd: the share of the target that follows the supply
Rsa rtop ref {26.2k*res_scale}
Rsr ref vss {84.7k*res_scale}
* mid = vdd/2, the replica's steering gate (the control's common mode)
Rsm rtop mid {50k*res_scale}
Rsc mid vss {50k*res_scale}

* PTAT core: V(rs) ~ n Vt ln 8 + DIBL = 0.08 / 0.10 / 0.13 V at ff / tt / ss,
* the weak-inversion slope that the cell's pairs lose to heat
* diode, 2 fins: 10 uA at tt, moderate inversion
Np1 ng ng vss vss nmos_lvt l=20n nfin=2
* 8 x Np1: its degeneration carries the PTAT drop
Np2 pg ng rs vss nmos_lvt l=20n nfin=16
* 9.8 k: 10 uA at tt; the sink's share of the target is V(rs) x (Rsa||Rsr) / Rp / 2
Rp rs vss {9.8k*res_scale}
* mirror 1:1, 4 fins: Vsg ~0.3 V leaves headroom at 0.665 V
Np3 pg pg vdd vdd pmos_lvt l=20n nfin=4
Np4 ng pg vdd vdd pmos_lvt l=20n nfin=4
* sink, half of Np1 (and its DIBL at Vds ~0.42 V): 5.7 uA x 20 k = 0.11 V of the target at tt
Npk ref ng vss vss nmos_lvt l=20n nfin=1
* start-up: 0.07 uA into ng leaves no zero-current state (0.7 % of Np1)
Rst rtop ng {5meg*res_scale}
* off: pg to vdd, ng to vss
Npen pg en vdd vdd pmos_lvt l=20n nfin=1
Nnen ng enb vss vss nmos_lvt l=20n nfin=1

* replica, 1/16 of a cell at Vc = 0 (OTA forces x = ref, so I(cell) RL = vdd - ref)
* split tail, same device and fins as the cell's Nta
Nrt sr itail vss vss nmos_lvt l=20n nfin=8
* steering device at mid, as the cell's Nsa
Nrs pr mid sr vss nmos_slvt l=20n nfin=96
* PMOS mirror and NMOS diode, as the cell's Npda, Npma, Ndf
Nrpd pr pr vdd vdd pmos_lvt l=20n nfin=24
Nrpm br pr vdd vdd pmos_lvt l=20n nfin=24
Nrd br br vss vss nmos_slvt l=20n nfin=8
* tail, 8 fins: 1/16 of the cell's two 64-fin tails
Nrtl tr br vss vss nmos_slvt l=20n nfin=8
* floor, 4 fins: 1/16 of the cell's two 32-fin floors
Nrfl tr itail vss vss nmos_lvt l=20n nfin=4
* on pair device, 20 fins: 1/16 of 2 x 160 at the same density
Nrpr x vdd tr vss nmos_slvt l=20n nfin=20
* load, 16 x 300 ohm
Rrep vdd x {4.8k*res_scale}

* OTA bias: ~20 uA from a resistor into a 2-fin diode, cut by en
Nbsw bt enb vdd vdd pmos_lvt l=20n nfin=4
Rb bt nb {16k*res_scale}
Nbd nb nb vss vss nmos_lvt l=20n nfin=2
Nboff nb enb vss vss nmos_lvt l=20n nfin=1
* OTA: slvt pair (inputs ~0.43 V, source ~0.2 V), PMOS mirror load; x high raises itail
Not so nb vss vss nmos_lvt l=20n nfin=4
Noa da x so vss nmos_slvt l=20n nfin=4
Nob itail ref so vss nmos_slvt l=20n nfin=4
Nola da da vdd vdd pmos_lvt l=20n nfin=2
Nolb itail da vdd vdd pmos_lvt l=20n nfin=2
* dominant pole on itail: 0.5 pF settles I*R to 95 % in 4-13 ns after en, no overshoot
Cc itail vss {0.5p*cap_scale}
* off: tails off
Noff itail enb vss vss nmos_lvt l=20n nfin=2

* wire loads
Cwenb enb vss {0.15f*wire_scale*cap_scale}
Cwrt rtop vss {0.15f*wire_scale*cap_scale}
Cwref ref vss {0.15f*wire_scale*cap_scale}
Cwmid mid vss {0.15f*wire_scale*cap_scale}
Cwng ng vss {0.15f*wire_scale*cap_scale}
Cwpg pg vss {0.15f*wire_scale*cap_scale}
Cwrs rs vss {0.15f*wire_scale*cap_scale}
Cwsr sr vss {0.15f*wire_scale*cap_scale}
Cwpr pr vss {0.15f*wire_scale*cap_scale}
Cwbr br vss {0.15f*wire_scale*cap_scale}
Cwtr tr vss {0.15f*wire_scale*cap_scale}
Cwx x vss {0.15f*wire_scale*cap_scale}
Cwbt bt vss {0.15f*wire_scale*cap_scale}
Cwnb nb vss {0.15f*wire_scale*cap_scale}
Cwso so vss {0.15f*wire_scale*cap_scale}
Cwda da vss {0.15f*wire_scale*cap_scale}
Cwit itail vss {0.15f*wire_scale*cap_scale}
.ends swing_bias
