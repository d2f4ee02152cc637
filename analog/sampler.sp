* sampler -- differential track-and-hold of the ring's ph0 (CML).
* Ports: inp inn pulse pulseb outp outn vdd vss
* Tracks while pulse is high, holds from pulse's falling edge (the sampling
* instant) for the rest of the 4 ns ref cycle; outp/outn drive the gm.
* The input sits at vdd - 0.125 V common mode (0.45 .. 0.70 V): an NMOS
* switch would have ~0.1-0.25 V of gate drive, so the switches are PMOS
* (Vsg ~0.58 V), opened by pulseb rising one inverter after pulse falls.
* Tracking lag: the held voltage follows the input through Ron * Chold
* (~0.24 k x ~13 fF ~ 3 ps at tt, more at ss), i.e. it is the input a few
* ps late; the switches open ~6-8 ps after pulse falls (pulseb's edge, and
* they turn off before its midpoint), which puts the effective sampling
* instant near pulse's fall: lock +0.5 ps at tt, -0.6 ps at ss (sampler
* bench, Vc = 0).
.subckt sampler inp inn pulse pulseb outp outn vdd vss
* switches: slvt PMOS, 32 fins (Ron ~7.7 k/fin at tt -> ~0.24 k; ~0.35 k at
* ss): the tracking lag sets the lock point's spread over corners
Nsp outp pulseb inp vdd pmos_slvt l=20n nfin=32
Nsn outn pulseb inn vdd pmos_slvt l=20n nfin=32
* dummies: half size, source and drain on the hold node, gate on pulse
* (complement): they take back the channel charge the switch releases
Ndp outp pulse outp vdd pmos_slvt l=20n nfin=16
Ndn outn pulse outn vdd pmos_slvt l=20n nfin=16
* hold capacitors: 8 fF + gm input ~3.3 fF + switch/dummy ~1.5 fF ~ 12.8 fF
* (kT/C ~0.6 mV rms)
Csp outp vss {8f*cap_scale}
Csn outn vss {8f*cap_scale}
* wire loads
Cw1 outp vss {0.15f*wire_scale*cap_scale}
Cw2 outn vss {0.15f*wire_scale*cap_scale}
.ends sampler
