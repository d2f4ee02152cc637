* sampler -- differential track-and-hold of the ring's ph0 (CML).
.subckt sampler inp inn pulse pulseb outp outn vdd vss
* switches: rvt PMOS (off leakage, above), 48 fins for about the Ron of
* the earlier 32-fin slvt pair (~0.25 k at tt, ~0.4 k at ss): the tracking
* lag sets the lock point's spread over corners
Nsp outp pulseb inp vdd pmos_rvt l=20n nfin=48
Nsn outn pulseb inn vdd pmos_rvt l=20n nfin=48
* dummies: half size, source and drain on the hold node, gate on pulse
* (complement): they take back the channel charge the switch releases
Ndp outp pulse outp vdd pmos_rvt l=20n nfin=24
Ndn outn pulse outn vdd pmos_rvt l=20n nfin=24
* hold capacitors: 8 fF + gm input ~3.3 fF + switch/dummy ~2.5 fF ~ 14 fF
* (kT/C ~0.55 mV rms; C_s + gm input <= 15 fF)
Csp outp vss {8f*cap_scale}
Csn outn vss {8f*cap_scale}
* wire loads
Cw1 outp vss {0.15f*wire_scale*cap_scale}
Cw2 outn vss {0.15f*wire_scale*cap_scale}
.ends sampler
