* cml2cmos -- CML ring phase (high ~vdd, low ~vdd-0.25 V) to a CMOS clock.
.subckt cml2cmos inp inn out vdd vss
* coupling: 2 fF against ~1.5 fF of gate -> ~55 % of the CML swing reaches a*;
* input capacitance ~ 2f in series with the gate, about 1 fF a side
Ccp inp ap {2f*cap_scale}
Ccn inn an {2f*cap_scale}
* bias: replica of the first inverter (same fin ratio), in tied to out -> vm;
* 200 k with ~3.5 fF puts the high-pass corner near 0.2 GHz, below the slowest band
Nrp vm vm vdd vdd pmos_lvt l=20n nfin=1
Nrn vm vm vss vss nmos_lvt l=20n nfin=1
Rbp vm ap {200k*res_scale}
Rbn vm an {200k*res_scale}
* stage 1: 2/2 fins, lightly loaded, gain ~5 at its switching point
N1pp bp ap vdd vdd pmos_lvt l=20n nfin=2
N1pn bp ap vss vss nmos_lvt l=20n nfin=2
N1np bn an vdd vdd pmos_lvt l=20n nfin=2
N1nn bn an vss vss nmos_lvt l=20n nfin=2
* stage 2: 4/4 fins (fan-out ~2)
N2pp cp bp vdd vdd pmos_lvt l=20n nfin=4
N2pn cp bp vss vss nmos_lvt l=20n nfin=4
N2np cn bn vdd vdd pmos_lvt l=20n nfin=4
N2nn cn bn vss vss nmos_lvt l=20n nfin=4
* weak cross-coupled pair (1 fin): holds cp and cn complementary, trims duty
Nxpp cp cn vdd vdd pmos_lvt l=20n nfin=1
Nxpn cp cn vss vss nmos_lvt l=20n nfin=1
Nxnp cn cp vdd vdd pmos_lvt l=20n nfin=1
Nxnn cn cp vss vss nmos_lvt l=20n nfin=1
* stage 3: 10/8 fins, fan-out ~3 into the driver; P a little wider (weaker fins)
N3pp dp cp vdd vdd pmos_lvt l=20n nfin=10
N3pn dp cp vss vss nmos_lvt l=20n nfin=8
N3np dn cn vdd vdd pmos_lvt l=20n nfin=10
N3nn dn cn vss vss nmos_lvt l=20n nfin=8
* driver: dp (opposite to inp) inverted -> out in phase with inp. 30/24 fins:
* at ss (125 C, 0.665 V) a fin gives ~17 uA into the load, so ~0.5 mA moves
* 30 fF through half the swing in ~20 ps
N4pp out dp vdd vdd pmos_lvt l=20n nfin=30
N4pn out dp vss vss nmos_lvt l=20n nfin=24
* dummy driver on dn so both sides carry the same load
N4np dum dn vdd vdd pmos_lvt l=20n nfin=30
N4nn dum dn vss vss nmos_lvt l=20n nfin=24
* wire loads on every driven net
Cwvm vm vss {0.15f*wire_scale*cap_scale}
Cwap ap vss {0.15f*wire_scale*cap_scale}
Cwan an vss {0.15f*wire_scale*cap_scale}
Cwbp bp vss {0.15f*wire_scale*cap_scale}
Cwbn bn vss {0.15f*wire_scale*cap_scale}
Cwcp cp vss {0.15f*wire_scale*cap_scale}
Cwcn cn vss {0.15f*wire_scale*cap_scale}
Cwdp dp vss {0.15f*wire_scale*cap_scale}
Cwdn dn vss {0.15f*wire_scale*cap_scale}
Cwdum dum vss {0.15f*wire_scale*cap_scale}
Cwout out vss {0.15f*wire_scale*cap_scale}
.ends cml2cmos
