* cp -- differential charge pump of the FLL helper, Icp = 5 x ibias = 50 uA.
*
* up: current into vcp and out of vcn (raises Vc = vcp - vcn);
* dn: out of vcp and into vcn.  Each output has a PMOS source and an NMOS
* sink: a mirror device with its switch on the rail side, which keeps
* switch feedthrough off vcp/vcn.
* Common mode: every pulse puts a PMOS charge into one output and takes an
* NMOS charge out of the other; their difference lands on the vcp/vcn
* common mode, which only the gm's CMFB holds.  The two are balanced:
*  - current: the copy Nbc and the PMOS diode Npd see the Vds of the output
*    devices.  With Npd at 2 uA/fin (5 fins, outputs 25 fins: still 5 x the
*    10 uA) its Vsg is about 0.30 V at tt, so pbias, the copy's drain, sits
*    near vdd/2 like the outputs, and Npd's Vsd equals the output PMOS's.
*    The shift from the old 5 uA/fin is PTAT (n*Vt*ln 2.5), as is the
*    mismatch it cancels, so it holds at ss (hot) and ff (cold).  Before:
*    PMOS 3.1-5.6 % weak; now within 0.6 % (pfd_cp bench).
*  - transients: a PMOS switch turning on swings its mirror's source (ya,
*    yd) by 0.3 V, which kicked pbias by 70 mV through the mirror's Cgs and
*    starved the PMOS for the first 50 ps (-0.4 fC a pulse).  Cbp (pbias to
*    vdd, its rail) and Cbn (ibias to vss) hold the mirror gates; time
*    constant C/gm about 0.3 ns, far below the 4 ns ref cycle.
*  - timing: the NMOS switch gate (upe, dne) is an inverter of the PMOS
*    gate; its 4-fin pull-down ends the NMOS pulse as soon as the PMOS one
*    ends, so both conduct for the same time.
* Leakage: an off switch passes its Ioff through the still-biased mirror
* device into the output.  The switch flavours are chosen so the two
* leakages on each output are equal and cancel: pmos_sram and nmos_rvt leak
* alike per fin at the hot slow corner (about 0.26 nA/fin at 0.35 V, where
* they are largest), so each output gets 10 + 10 fins; the residue is
* < 0.5 nA over vdd/2 +- 0.15 V (at tt and ff the leakage is pA).  10 fins
* keep the switch drop near 50 mV at 50 uA.
* ibias: 10 uA sourced from vdd by cgm_bias into the diode here (tracks 1/R).
* Reference branches carry a 2-fin replica of the switch so that mirror and
* outputs see the same stack; NMOS 2:10 fins (x5), PMOS 5:25 fins (x5).
* en low: all four switch gates off (the idle state).  The mirror gates are
* left to the bias: pulling them to the rails left the nodes between switch
* and mirror floating between two off devices, and at ff (-40 C) the
* operating point then failed to converge.  With cgm_bias off, ibias
* carries no current and the diodes take both mirror gates off anyway.
* Headroom: outputs work over vdd/2 +- 0.15 V.
* Ports: up dn en ibias vcp vcn vdd vss
.subckt cp up dn en ibias vcp vcn vdd vss

* ---- switch drivers: upn, dnn (PMOS gates, low = on), upe, dne (NMOS) ----
* NAND pull-down 2 x 4 fins: the 10-fin sram switch gate is the heavy load;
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

* ---- bias: NMOS diode with replica switch; PMOS diode fed by a 10 uA copy ----
* NMOS 2 fins at 5 uA/fin: about 0.1 V overdrive, Vdsat low for headroom
Nbd ibias ibias xb vss nmos_lvt l=20n nfin=2
Nbs xb vdd vss vss nmos_rvt l=20n nfin=2
* 10 uA copy into the PMOS diode
Nbc pbias ibias xc vss nmos_lvt l=20n nfin=2
Nbcs xc vdd vss vss nmos_rvt l=20n nfin=2
* PMOS diode 5 fins at 2 uA/fin: Vsg near vdd/2 - switch drop (see above)
Npd pbias pbias yb vdd pmos_lvt l=20n nfin=5
Nps yb vss vdd vdd pmos_sram l=20n nfin=2

* ---- vcp: source (up) and sink (dn) ----
Nsp1 ya upn vdd vdd pmos_sram l=20n nfin=10
Nmp1 vcp pbias ya vdd pmos_lvt l=20n nfin=25
Nmn1 vcp ibias xa vss nmos_lvt l=20n nfin=10
Nsn1 xa dne vss vss nmos_rvt l=20n nfin=10
* ---- vcn: source (dn) and sink (up) ----
Nsp2 yd dnn vdd vdd pmos_sram l=20n nfin=10
Nmp2 vcn pbias yd vdd pmos_lvt l=20n nfin=25
Nmn2 vcn ibias xd vss nmos_lvt l=20n nfin=10
Nsn2 xd upe vss vss nmos_rvt l=20n nfin=10

* ---- mirror gate bypass: hold pbias and ibias against the switching kicks ----
Cbp pbias vdd {100f*cap_scale}
Cbn ibias vss {50f*cap_scale}
* ---- wire load on every driven net ----
Cw2 upn vss {0.15f*wire_scale*cap_scale}
Cw3 g1 vss {0.15f*wire_scale*cap_scale}
Cw4 upe vss {0.15f*wire_scale*cap_scale}
Cw5 dnn vss {0.15f*wire_scale*cap_scale}
Cw6 g2 vss {0.15f*wire_scale*cap_scale}
Cw7 dne vss {0.15f*wire_scale*cap_scale}
Cw8 xb vss {0.15f*wire_scale*cap_scale}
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
