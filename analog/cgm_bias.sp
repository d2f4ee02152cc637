* cgm_bias -- constant-gm (beta-multiplier) bias for gm, cp and pulser.
.subckt cgm_bias en ibias_gm ibias_cp ibias_pul vdd vss
* --- enable inverter (minimum; drives only switch gates)
Nie_p enb en vdd vdd pmos_lvt l=20n nfin=1
Nie_n enb en vss vss nmos_lvt l=20n nfin=1
* --- beta-multiplier core (10 uA each branch at tt)
* N1: reference diode, 2 fins: moderate inversion, Vgs ~0.34 V keeps ng well
*     above the start-up inverter's threshold.
N1 ng ng vss vss nmos_lvt l=20n nfin=2
* N2: K = 8 times N1; its source degeneration sets dVgs = I*R.
N2 pg ng rs vss nmos_lvt l=20n nfin=16
* R: 9.8 k gives 10 uA at tt (simulated: I*R ~ 0.1 V, n*Vt*ln8 plus DIBL of N1 vs N2).
Rb rs vss {9.8k*res_scale}
* P3: diode of the R branch; P4 mirrors it into N1.  4 fins: Vsg ~0.3 V leaves
*     headroom at 0.665 V.  Outputs copy P3 1:1 at a similar Vsd (~0.35 V).
N3 pg pg vdd vdd pmos_lvt l=20n nfin=4
N4 ng pg vdd vdd pmos_lvt l=20n nfin=4
* --- outputs: 1:1 copies of P3, each followed by a series PMOS switch that is
*     off with en low; the switch is rvt (~5x less off current than lvt at
*     125 C) and costs ~20 mV of the ~0.3 V Vsd at 10 uA.
N5 o1 pg vdd vdd pmos_lvt l=20n nfin=4
N6 o2 pg vdd vdd pmos_lvt l=20n nfin=4
N7 o3 pg vdd vdd pmos_lvt l=20n nfin=4
N5s ibias_gm enb o1 vdd pmos_rvt l=20n nfin=4
N6s ibias_cp enb o2 vdd pmos_rvt l=20n nfin=4
N7s ibias_pul enb o3 vdd pmos_rvt l=20n nfin=4
* en low: o1..o3 to vdd (no floating node; the rvt switch alone then blocks)
N5k o1 en vdd vdd pmos_lvt l=20n nfin=1
N6k o2 en vdd vdd pmos_lvt l=20n nfin=1
N7k o3 en vdd vdd pmos_lvt l=20n nfin=1
* --- disable: pg to vdd, ng to vss (2 fins each: fast, the nodes carry ~fF)
Npen pg en vdd vdd pmos_lvt l=20n nfin=2
Nnen ng enb vss vss nmos_lvt l=20n nfin=2
* --- start-up: st = NOT(ng), skewed low (strong slvt pull-down, three series
*     rvt pull-ups plus the en switch), so st is high while ng sits near 0,
*     the core's zero-current state.  Nst then pulls pg down into ng, which
*     starts both branches; running (ng ~0.34 V), st ~ 1-2 mV and Nst has
*     Vgs ~ -0.34 V: no start-up current is left on.
Nsu_e sa enb vdd vdd pmos_lvt l=20n nfin=1
Nsu_1 sb ng sa vdd pmos_rvt l=20n nfin=1
Nsu_2 sc ng sb vdd pmos_rvt l=20n nfin=1
Nsu_3 st ng sc vdd pmos_rvt l=20n nfin=1
Nsd st ng vss vss nmos_slvt l=20n nfin=4
Nsoff st enb vss vss nmos_lvt l=20n nfin=1
Nst pg st ng vss nmos_lvt l=20n nfin=2
* --- wire loads on every driven net
Cw1 enb vss {0.15f*wire_scale*cap_scale}
Cw2 ng vss {0.15f*wire_scale*cap_scale}
Cw3 pg vss {0.15f*wire_scale*cap_scale}
Cw4 rs vss {0.15f*wire_scale*cap_scale}
Cw5 o1 vss {0.15f*wire_scale*cap_scale}
Cw6 o2 vss {0.15f*wire_scale*cap_scale}
Cw7 o3 vss {0.15f*wire_scale*cap_scale}
Cw8 ibias_gm vss {0.15f*wire_scale*cap_scale}
Cw9 ibias_cp vss {0.15f*wire_scale*cap_scale}
Cw10 ibias_pul vss {0.15f*wire_scale*cap_scale}
Cw11 sa vss {0.15f*wire_scale*cap_scale}
Cw12 sb vss {0.15f*wire_scale*cap_scale}
Cw13 sc vss {0.15f*wire_scale*cap_scale}
Cw14 st vss {0.15f*wire_scale*cap_scale}
.ends cgm_bias
