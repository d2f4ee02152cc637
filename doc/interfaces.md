# romsa block interfaces

The contract between romsa's blocks: signal levels, port order and sign
conventions. `architecture.md` of the plan sets the ports; this page fixes
what it leaves open. A block that must differ says so in `doc/notes/`.

## Every block
- One subcircuit a file, `analog/NAME.sp`, `.subckt NAME <ports> vdd vss`:
  supplies last. FinFET instance names start with `N`; size by `nfin`.
- Every resistor is `{R*res_scale}`, every capacitor `{C*cap_scale}`.
- Wire load: every net a block drives (its internal nets and its outputs,
  not its inputs and not the supplies) carries
  `C... net vss {0.15f*wire_scale*cap_scale}`. Parents (`ring.sp`,
  `divider.sp`, `loop_core.sp`, `romsa_pll.sp`) only wire, and add no load.
- Digital levels are CMOS, 0 and `vdd`; `en` and `rst` are active high.

## Signals
| signal | level | meaning |
|---|---|---|
| ring phases ph0..ph3 (p, n) | CML, high ≈ vdd, low ≈ vdd − 0.25 V | ph(k+1) lags ph(k) by T/8; ph0 follows ph3 inverted |
| vcp, vcn | common mode vdd/2 (the gm's CMFB), Vc = vcp − vcn within ±0.3 V | Vc > 0 makes the ring faster |
| band[4:0] | CMOS, port order band4 … band0 | code = capacitance switched in: band 0 is the fastest, band 31 the slowest |
| itail | gate voltage of the NMOS tail devices | swing_bias drives it; each delay_cell mirrors it |
| ibias_gm, ibias_cp, ibias_pul | currents that cgm_bias sources from vdd into the user's diode-connected NMOS, 10 µA nominal each | constant-gm: they track 1/R; ibias_cp is left unused (the cp copies the gm's bias line) |
| ibias (gm, cp) | the gm's NMOS bias line: ibias_gm into the gm's 200-fin diode; the cp's ibias port is a gate input on the same net (no diode, no current) | the gm's stage-2 tail and the pump copy one line, so I_cp / I_sat is a ratio of fins (doc/notes/cp-bias-from-gm-tail.md) |
| pulse, pulseb | CMOS; pulse high 40–80 ps from each ref rising edge | the sampler tracks while pulse is high; the sampling instant is pulse's falling edge |
| up, dn | CMOS pulses from pfd_dz | up = divided clock late: raise Vc (faster) |
| ioutp, ioutn (gm) | currents into vcp, vcn | inp − inn > 0 drives current into ioutp and out of ioutn (raises Vc) |
| div_clk | CMOS | its rising edge is the timing edge, one every N clk cycles |

The loop's sign is set in `loop_core.sp` by which side of ph0
feeds the sampler's inp, not inside the blocks.

## Port order
| file | ports |
|---|---|
| delay_cell | inp inn outp outn vcp vcn band4 band3 band2 band1 band0 itail vdd vss |
| ring | vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd vss |
| swing_bias | en itail vdd vss |
| cgm_bias | en ibias_gm ibias_cp ibias_pul vdd vss |
| pulser | ref en pulse pulseb vdd vss |
| sampler | inp inn pulse pulseb outp outn vdd vss |
| gm | inp inn trim3 trim2 trim1 trim0 ibias ioutp ioutn vdd vss (ibias: its diode sets the bias line that the cp shares) |
| loop_filter | vcp vcn hold vsel1 vsel0 vdd vss |
| loop_core | ref en ph0p ph0n band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 hold vsel1 vsel0 fll_en div_clk fll_active vcp vcn vdd vss (every block but the ring, its bias and buffers, and the divider; the whole macro and the settling run share it) |
| pfd_dz | ref div en band4 band3 band2 band1 band0 up dn fll_active vdd vss (band: the ring's band code, which times the dead zone, D ≈ T_vco/4; doc/notes/pfd-dead-zone-from-band.md) |
| cp | up dn en ibias vcp vcn vdd vss (ibias: a gate input on the gm's bias line, not a current) |
| div23 | (its own; see the file) |
| divider | clk n4 n3 n2 n1 n0 rst div_clk vdd vss |
| cml2cmos | inp inn out vdd vss |

## Running a bench outside signoff
Benches are command benches: they read `$SIGNOFF_HEADER` (models, `.temp`,
seed and the corner's `.param`s), `$SIGNOFF_NETLIST` (the listed cells) and
work in `$SIGNOFF_DIR`; ngspice finds the tool's `.spiceinit` through
`$SPICE_USERINIT_DIR`. `benches/lib/ngspice.py` runs a deck and refuses a run
that did not reach its end marker.
