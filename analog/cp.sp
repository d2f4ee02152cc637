* cp -- differential charge pump of the FLL helper, biased from the gm's trimmed tail.
.subckt cp up dn en ibias vcp vcn vdd vss

* ---- switch drivers: upn, dnn (PMOS gates, low = on), upe, dne (NMOS) ----
* NAND pull-down 2 x 4 fins: the 20-fin sram switch gate is the heavy load;
* the inverter's 4-fin pull-down matches the NMOS switch's on-time to the PMOS's
Nu1pa upn up vdd vdd pmos_lvt l=20n nfin=2
Nu1pb upn en vdd vdd pmos_lvt l=20n nfin=2
Nu1na upn up g1 vss nmos_lvt l=20n nfin=4
Nu1nb g1 en vss vss nmos_lvt l=20n nfin=4
Nu2p upe upn vdd vdd pmos_lvt l=20n nfin=2
Nu2n upe upn vss vss nmos_lvt l=20n nfin=4
Nd1pa dnn dn vdd vdd pmos_lvt l=20n nfin=2
Nd1pb dnn en vdd vdd pmos_lvt l=20n nfin=2
Nd1na dnn dn g2 vss nmos_lvt l=20n nfin=4
Nd1nb g2 en vss vss nmos_lvt l=20n nfin=4
Nd2p dne dnn vdd vdd pmos_lvt l=20n nfin=2
Nd2n dne dnn vss vss nmos_lvt l=20n nfin=4

* ---- bias: ibias is the gm's ibcp line (its 40-fin diode at ~55 nA a fin at
* code 9, ~17 kOhm); no diode here, the cp only copies it ----
* PMOS branch: a 40-fin copy (with a replica of the switch) into the PMOS
* diode, 2 uA at tt (50 nA/fin, as the outputs)
Nbc pbias ibias xc vss nmos_lvt l=20n nfin=40
Nbcs xc vdd vss vss nmos_rvt l=20n nfin=3
Npd pbias pbias yb vdd pmos_lvt l=20n nfin=40
Nps yb vss vdd vdd pmos_sram l=20n nfin=3

* ---- vcp: source (up) and sink (dn) ----
* mirrors 229 fins on the ibcp line: 13 uA at code 9 (tt), 7.7 to 26 uA over
* the codes; 229 fins keep the mirrors' own mismatch near 1.3 mV (~4 % of I_cp)
* switches 20 + 20 fins, at twice the 7.3 uA pump's current, as 10 + 10
* were there: pmos_sram and nmos_rvt leak alike per fin at ss, so the two
* leakages on each output cancel; 4-fin switches on 7.3 uA degenerated the
* mirrors (20 % less current, 8 % less at ss than at tt)
Nsp1 ya upn vdd vdd pmos_sram l=20n nfin=20
Nmp1 vcp pbias ya vdd pmos_lvt l=20n nfin=229
Nmn1 vcp ibias xa vss nmos_lvt l=20n nfin=229
Nsn1 xa dne vss vss nmos_rvt l=20n nfin=20
* ---- vcn: source (dn) and sink (up) ----
Nsp2 yd dnn vdd vdd pmos_sram l=20n nfin=20
Nmp2 vcn pbias yd vdd pmos_lvt l=20n nfin=229
Nmn2 vcn ibias xd vss nmos_lvt l=20n nfin=229
Nsn2 xd upe vss vss nmos_rvt l=20n nfin=20

* ---- mirror gate bypass: hold pbias and ibias against the switching kicks ----
Cbp pbias vdd {100f*cap_scale}
Cbn ibias vss {1p*cap_scale}
* ---- wire load on every driven net ----
Cw2 upn vss {0.15f*wire_scale*cap_scale}
Cw3 g1 vss {0.15f*wire_scale*cap_scale}
Cw4 upe vss {0.15f*wire_scale*cap_scale}
Cw5 dnn vss {0.15f*wire_scale*cap_scale}
Cw6 g2 vss {0.15f*wire_scale*cap_scale}
Cw7 dne vss {0.15f*wire_scale*cap_scale}
Cw9 pbias vss {0.15f*wire_scale*cap_scale}
Cw10 xc vss {0.15f*wire_scale*cap_scale}
Cw11 yb vss {0.15f*wire_scale*cap_scale}
Cw12 ya vss {0.15f*wire_scale*cap_scale}
Cw13 xa vss {0.15f*wire_scale*cap_scale}
Cw14 yd vss {0.15f*wire_scale*cap_scale}
Cw15 xd vss {0.15f*wire_scale*cap_scale}
Cw16 vcp vss {0.15f*wire_scale*cap_scale}
Cw17 vcn vss {0.15f*wire_scale*cap_scale}
.ends cp
