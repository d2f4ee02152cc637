* swing_bias -- ring tail bias: a 1/16 replica holds each cell's I*RL at 0.36 vdd.
.subckt swing_bias en itail vdd vss
* enable: enb = not en (1-fin inverter)
Nienp enb en vdd vdd pmos_lvt l=20n nfin=1
Nienn enb en vss vss nmos_lvt l=20n nfin=1
* reference string, 100 k (7 uA): ref = 0.64 vdd, mid = 0.5 vdd.
* 16-fin PMOS head switch: < 2 mV drop, which scales both taps alike
Nsw rtop enb vdd vdd pmos_lvt l=20n nfin=16
Rsa rtop ref {36k*res_scale}
Rsb ref mid {14k*res_scale}
Rsc mid vss {50k*res_scale}
* replica, 1/16 of a cell at Vc = 0: Nrt..Nrtl copy one steering side
* (Nta, Nsa, Npda, Npma, Ndf) with the tail at 8 fins (cell 64 = x8 for
* 1/16 of both tails); Nrfl is 1/16 of the two 32-fin floors; Nrpr is 1/16
* of the on devices of both pairs (2 x 160 fins: same current density)
Nrt sr itail vss vss nmos_lvt l=20n nfin=8
Nrs pr mid sr vss nmos_slvt l=20n nfin=96
Nrpd pr pr vdd vdd pmos_lvt l=20n nfin=24
Nrpm br pr vdd vdd pmos_lvt l=20n nfin=24
Nrd br br vss vss nmos_slvt l=20n nfin=8
Nrtl tr br vss vss nmos_slvt l=20n nfin=8
Nrfl tr itail vss vss nmos_lvt l=20n nfin=4
Nrpr x vdd tr vss nmos_slvt l=20n nfin=20
Rrep vdd x {4.8k*res_scale}
* OTA bias: ~20 uA from a resistor into a 2-fin diode, cut by en
Nbsw bt enb vdd vdd pmos_lvt l=20n nfin=4
Rb bt nb {16k*res_scale}
Nbd nb nb vss vss nmos_lvt l=20n nfin=2
Nboff nb enb vss vss nmos_lvt l=20n nfin=1
* OTA: slvt pair (inputs ~0.45 V, source ~0.2 V), PMOS mirror load.
* itail follows x: x high (too little current) raises itail.
Not so nb vss vss nmos_lvt l=20n nfin=4
Noa da x so vss nmos_slvt l=20n nfin=4
Nob itail ref so vss nmos_slvt l=20n nfin=4
Nola da da vdd vdd pmos_lvt l=20n nfin=2
Nolb itail da vdd vdd pmos_lvt l=20n nfin=2
* compensation: dominant pole on itail (the cells' gates add ~ tens of fF);
* 0.5 pF settles I*R to 95 % in 4-13 ns after en (ff..ss) with no
* overshoot (2 pF took 29-50 ns, slewing on the OTA's ~20 uA)
Cc itail vss {0.5p*cap_scale}
* off: hold the tails off
Noff itail enb vss vss nmos_lvt l=20n nfin=2
* wire loads on every net the block drives
Cwenb enb vss {0.15f*wire_scale*cap_scale}
Cwrt rtop vss {0.15f*wire_scale*cap_scale}
Cwref ref vss {0.15f*wire_scale*cap_scale}
Cwmid mid vss {0.15f*wire_scale*cap_scale}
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
