* loop_core -- everything of the PLL but the ring, its bias, its buffers and
* the divider: bias, sampling path, filter and the FLL helper.  Wires only.
* The whole macro (romsa_pll) and the settling deck (ring and divider fitted
* at the corner) both instantiate it, so the two runs share one wiring.
*
* The PFD's ref input is a replica pulser's pulseb, whose rising edge is the
* sampling instant.  The replica drives a dummy sampler, so its edges carry
* the main pulser's load.  The dummy's inputs sit on vdd, not on the ring,
* so it puts no second kick on ph0; its switches then see 0.1 V more Vsg
* than the real ones, a small change of their gate charge.
* The band code also times the PFD's dead zone (D about T_vco/4).
* The pump's bias is the gm's ibcp line, a copy of its trimmed stage-2 tail.
* Ports: ref en ph0p ph0n band4 band3 band2 band1 band0 trim4 trim3 trim2
*        trim1 trim0 hold vsel2 vsel1 vsel0 fll_en div_clk fll_active vcp vcn vdd vss
.subckt loop_core ref en ph0p ph0n band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ hold vsel2 vsel1 vsel0 fll_en div_clk fll_active vcp vcn vdd vss
Xcgm  en ibias_gm ibias_cpx ibias_pul vdd vss cgm_bias
Xpul  ref en pulse pulseb vdd vss pulser
Xsam  ph0n ph0p pulse pulseb sp sn vdd vss sampler
Xgm   sp sn trim4 trim3 trim2 trim1 trim0 ibias_gm vcp vcn ibcp vdd vss gm
Xlf   vcp vcn hold vsel2 vsel1 vsel0 vdd vss loop_filter
Xrep  ref en pref prefb vdd vss pulser
Xsrep vdd vdd pref prefb dsp dsn vdd vss sampler
Xpfd  prefb div_clk fll_en band4 band3 band2 band1 band0 up dn fll_active vdd vss pfd_dz
Xcp   up dn fll_en ibcp vcp vcn vdd vss cp
.ends loop_core
