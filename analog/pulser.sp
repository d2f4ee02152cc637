* pulser -- ref rising edge to a 40-80 ps sampling pulse.
.subckt pulser ref en pulse pulseb vdd vss
* --- input buffer: a = !ref, b = ref (1 fin each: ref is a CMOS clock)
Nap a ref vdd vdd pmos_lvt l=20n nfin=1
Nan a ref vss vss nmos_lvt l=20n nfin=1
Nbp b a vdd vdd pmos_lvt l=20n nfin=2
Nbn b a vss vss nmos_lvt l=20n nfin=2
* --- delay chain b -> d1..d3 (odd: d3 = !b delayed); stacked 1-fin devices
*     (two in series) halve the drive: longer delay for the same load.
Nc1p1 c1p b vdd vdd pmos_slvt l=20n nfin=1
Nc1p2 d1 b c1p vdd pmos_slvt l=20n nfin=1
Nc1n2 d1 b c1n vss nmos_slvt l=20n nfin=1
Nc1n1 c1n b vss vss nmos_slvt l=20n nfin=1
Nc2p1 c2p d1 vdd vdd pmos_slvt l=20n nfin=1
Nc2p2 d2 d1 c2p vdd pmos_slvt l=20n nfin=1
Nc2n2 d2 d1 c2n vss nmos_slvt l=20n nfin=1
Nc2n1 c2n d1 vss vss nmos_slvt l=20n nfin=1
Nc3p1 c3p d2 vdd vdd pmos_slvt l=20n nfin=1
Nc3p2 d3 d2 c3p vdd pmos_slvt l=20n nfin=1
Nc3n2 d3 d2 c3n vss nmos_slvt l=20n nfin=1
Nc3n1 c3n d2 vss vss nmos_slvt l=20n nfin=1
* --- NAND3(b, d3, en) -> pn; its d3 devices are the chain's load (above);
*     pn rises (pulse end) through the 16-fin Ngp2: a sharp end edge.
Ngp1 pn b vdd vdd pmos_slvt l=20n nfin=4
Ngp2 pn d3 vdd vdd pmos_slvt l=20n nfin=16
Ngp3 pn en vdd vdd pmos_slvt l=20n nfin=2
Ngn1 pn b g1 vss nmos_slvt l=20n nfin=9
Ngn2 g1 d3 g2 vss nmos_slvt l=20n nfin=24
Ngn3 g2 en vss vss nmos_slvt l=20n nfin=9
* --- outputs.  pulse = !pn drives the dummies (2 x 24 fins) and the pulseb
*     inverter: 18/14 fins for a sharp fall (its mismatch then moves pulse
*     and pulseb together).  pulseb = !pulse drives the switches (2 x 48
*     fins); 9/7 fins set its rise ~9 ps after pulse's fall, about the
*     switches' tracking lag plus their early turn-off on pulseb's ramp, so
*     the effective sampling instant sits near pulse's falling edge.
Nop pulse pn vdd vdd pmos_slvt l=20n nfin=18
Non pulse pn vss vss nmos_slvt l=20n nfin=14
Nobp pulseb pulse vdd vdd pmos_slvt l=20n nfin=9
Nobn pulseb pulse vss vss nmos_slvt l=20n nfin=7
* --- wire loads on every driven net
Cw1 a vss {0.15f*wire_scale*cap_scale}
Cw2 b vss {0.15f*wire_scale*cap_scale}
Cw3 d1 vss {0.15f*wire_scale*cap_scale}
Cw4 d2 vss {0.15f*wire_scale*cap_scale}
Cw5 d3 vss {0.15f*wire_scale*cap_scale}
Cw8 c1p vss {0.15f*wire_scale*cap_scale}
Cw9 c1n vss {0.15f*wire_scale*cap_scale}
Cw10 c2p vss {0.15f*wire_scale*cap_scale}
Cw11 c2n vss {0.15f*wire_scale*cap_scale}
Cw12 c3p vss {0.15f*wire_scale*cap_scale}
Cw13 c3n vss {0.15f*wire_scale*cap_scale}
Cw18 pn vss {0.15f*wire_scale*cap_scale}
Cw19 g1 vss {0.15f*wire_scale*cap_scale}
Cw20 g2 vss {0.15f*wire_scale*cap_scale}
Cw21 pulse vss {0.15f*wire_scale*cap_scale}
Cw22 pulseb vss {0.15f*wire_scale*cap_scale}
.ends pulser
