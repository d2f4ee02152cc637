* sampler -- differential track-and-hold of the ring's ph0 (CML).
* Ports: inp inn pulse pulseb outp outn vdd vss
* Tracks while pulse is high, holds from pulse's falling edge (the sampling
* instant) for the rest of the 4 ns ref cycle; outp/outn drive the gm.
* The input sits at vdd - 0.125 V common mode (0.45 .. 0.70 V): an NMOS
* switch would have ~0.1-0.25 V of gate drive, so the switches are PMOS
* (Vsg ~0.58 V), opened by pulseb rising one inverter after pulse falls.
* Tracking lag: the held voltage follows the input through Ron * Chold
* (~0.25 k x ~14 fF ~ 3.5 ps at tt, more at ss), i.e. it is the input a few
* ps late; the switches open ~8-10 ps after pulse falls (pulseb's edge, and
* they turn off before its midpoint), which puts the effective sampling
* instant near pulse's fall (sampler bench, spe_ps_mid).
* Hold droop: through the off switches each hold node leaks toward its
* input's mean, i.e. the held difference decays toward zero.  slvt switches
* at ss (125 C) lost 18% of it over the 3.9 ns hold, so the lock slope fell
* to 65% of Gm*Ks and every gm offset and Vc error counted 1.5x; rvt leaks
* ~50x less (0.8% droop at ss).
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
