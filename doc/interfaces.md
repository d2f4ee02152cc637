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
| pulse, pulseb | CMOS; pulse high 40–80 ps from each ref rising edge | the sampler tracks while pulse is high; the sampling instant is pulse's falling edge. Static phase error is ph0's crossing against the sampling instant in lock, \|mean\| + 3σ over the seeds. The delay from the ref pin to the sampling instant is an insertion delay, and its mismatch spread is not in this figure. |
| up, dn | CMOS pulses from pfd_dz | up = divided clock late: raise Vc (faster) |
| ioutp, ioutn (gm) | currents into vcp, vcn | inp − inn > 0 drives current into ioutp and out of ioutn (raises Vc) |
| div_clk | CMOS | its rising edge is the timing edge, one every N clk cycles |
| ring_div16 | CMOS, low while en is low | the ring divided by 16 (about 0.09 to 0.78 GHz over the bands and corners): rises at the first ring cycle after en, then once every 16; the watchdog's clock |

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
| gm | inp inn trim4 trim3 trim2 trim1 trim0 ibias ioutp ioutn ibcp vdd vss (trim[4:0]: Gm = Gm0 (13 + code) / 22, code 0..31, the stage-2 tail trimmed; ibias: its diode sets the gm's bias line; ibcp: the trimmed tail's copy that biases the cp, so I_cp goes as (13 + code) too) |
| loop_filter | vcp vcn hold vsel2 vsel1 vsel0 vdd vss (vsel[2:0]: the preset ladder, below) |
| loop_core | ref en ph0p ph0n band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 hold vsel2 vsel1 vsel0 fll_en div_clk fll_active vcp vcn vdd vss (every block but the ring, its bias and buffers, and the divider; the whole macro and the settling run share it) |
| pfd_dz | ref div en band4 band3 band2 band1 band0 up dn fll_active vdd vss (band: the ring's band code, which times the dead zone, D ≈ T_vco/4; doc/notes/pfd-dead-zone-from-band.md) |
| cp | up dn en ibias vcp vcn vdd vss (ibias: a gate input on the gm's ibcp line, not a current) |
| div23 | (its own; see the file) |
| divider | clk n4 n3 n2 n1 n0 rst div_clk vdd vss |
| cml2cmos | inp inn out vdd vss |
| ring_div16 | clk en out vdd vss (clk: a cml2cmos output; en: the macro's en, its only reset) |
| romsa_pll | ref en band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 hold vsel2 vsel1 vsel0 fll_en div_rst clk_out div_clk fll_active ring_div16 vdd vss (ring_div16 from the ph1 dummy buffer's output; only the output buffer is on clk_out) |

## Running a bench outside signoff
Benches are command benches: they read `$SIGNOFF_HEADER` (models, `.temp`,
seed and the corner's `.param`s), `$SIGNOFF_NETLIST` (the listed cells) and
work in `$SIGNOFF_DIR`; ngspice finds the tool's `.spiceinit` through
`$SPICE_USERINIT_DIR`. `benches/lib/ngspice.py` runs a deck and refuses a run
that did not reach its end marker.

## Control logic (rtl/, SystemVerilog)
Top module `romsa_ctrl`. It runs on `pclk`, which the system ties to the
250 MHz reference (the logic runs on reference edges), plus two clocks of
its own: the divided clock's counter, and the reference watchdog on the
macro's `ring_div16` (the ring divided by 16 in the macro). Ports:

| port | dir | width | meaning |
|---|---|---|---|
| pclk, presetn | in | 1 | reference clock; active-low reset (APB's) |
| psel, penable, pwrite | in | 1 | APB-style slave (no wait states: pready = 1) |
| paddr | in | 8 | byte address, registers on 4-byte steps |
| pwdata / prdata | in / out | 32 | |
| pready, pslverr | out | 1 | pslverr on an invalid write (below) or address |
| en | out | 1 | macro enable (bias, ring) |
| band | out | 5 | ring band code (0 fastest) |
| trim | out | 5 | gm trim code 0..31, Gm = Gm0 (13 + code) / 22 (0.59 Gm0 at 0, Gm0 at 9, 2.0 Gm0 at 31); I_cp goes as (13 + code) too; reset 9 |
| n | out | 5 | divide ratio N = 14..18, taken from NDIV only when a sequence starts; reset 16 |
| hold, vsel | out | 1, 3 | filter forced (hold = 1) to the preset ladder's level (below); reset hold 1, vsel 000 |
| fll_en, div_rst | out | 1 | FLL enable; divider reset (active high); reset 0, 1 |
| div_clk | in | 1 | divided clock, its own domain (counted in Gray code) |
| fll_active | in | 1 | the PFD's qualified-pulse flag (synchronised) |
| ring_div16 | in | 1 | the macro's ring_div16: the ring / 16, at most 0.78 GHz (12.5 GHz at ff's window end); only the watchdog runs on it. The flow constrains it as a clock of 1.28 ns (12.5 GHz / 16), asynchronous to pclk and div_clk |
| locked | out | 1 | STATUS.locked |

`vsel[2:0]`, the preset ladder (loop_filter: a resistor string, so each
level is its ratio of the trim point dV, the level vsel 001 gives):

| vsel | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| held control | 0 (mid) | +dV | -dV | -3dV/4 | +dV/4 | +dV/2 | -dV/4 | -dV/2 |

000, 001 and 010 are mid and the trim points as with the 2-bit vsel. A band
the search finds is fast at mid, so its lock control lies below mid (-dV to
0 where the band step allows); after a band move it lies between 0 and
+dV/2; so every dV/4 step is there but +3dV/4, which only a manual band
could ask for (it then closes from +dV/2 or +dV, at most dV/4 off).

Registers (32 bits, unused bits read 0):

| addr | name | bits |
|---|---|---|
| 0x00 | CTRL | 0 enable, 1 start (write 1 starts a sequence, reads 0), 2 auto_relock, 3 band_manual, 4 trim_manual; reset 0. band_manual and trim_manual are taken at a start, like NDIV: a write while busy changes nothing of the running sequence |
| 0x04 | NDIV | 4:0 N; only 14..18 accepted (else PSLVERR, no change); reset value 16 |
| 0x08 | BAND | 4:0 band in use (read; reset 16); the manual band (write; reset 16) |
| 0x0C | TRIM | 4:0 trim in use (read; reset 9); the manual trim (write; reset 9) |
| 0x10 | STATUS | 0 locked, 1 lost_lock, 2 trim_fail, 3 band_fail (a band search that failed, or a band refused, below), 4 busy, 5 ref_lost (the watchdog saw the reference stop), 6 acquire_fail (ACQUIRE timed out); 1, 2, 3, 5 and 6 are sticky and a write of 1 clears them; reset 0 |
| 0x14 | LOCKCFG | 7:0 quiet cycles for lock (reset 64); 11:8 loss count in an 8-cycle window (reset 4) |
| 0x18 | TRIMCFG | 15:0 rho_target, the wanted N x count difference of the trim (reset 114, see the logic's source) |

A write to NDIV, BAND or TRIM while busy gives PSLVERR and changes nothing;
so does any address not listed. busy is high from the cycle a start is
taken (CTRL.start, an auto-relock, or the reference's return after the
watchdog, with auto-relock) up to lock or a failure.

Timing the macro sees (rtl/seq.sv, rtl/band_search.sv, rtl/trim_cal.sv): n
takes NDIV one reference cycle after a start, with locked already low and
the divider held in reset; 4 cycles of bias and ring start; the band search
(BAND automatic) holds the filter at Vc = 0 (hold = 1, vsel = 000) and runs
4 steps of 24 cycles (a 16-cycle window) and one of 40 (32 cycles, bit 0),
138 cycles with its hand-over; the trim (TRIM automatic, and with BAND manual whatever TRIM says) counts
96 cycles at +dV and at -dV (116 cycles a window with its settling and
read-out), and where the band move needs it, 32 cycles of the band above at
mid (its probe, 52 cycles, below); with TRIM automatic, no band move, and the two counts under 10
half counts apart, it counts both again over 192 cycles (212 cycles a
window, 1.70 µs for the pair: PR-5, and see doc/trim.md for what that costs
the lock time), and takes the code from those; it then leaves the filter
held at the ladder step nearest the lock control the first two counts
place, x = (4W - 1 - S) / D in units of dV with S = h+ + h- and D = h+ - h-
(W = 96, half counts h below), the step nearest x (midpoints at -7/8,
-5/8, -3/8, -1/8, +1/8, +3/8 and +3/4); after a band move the step nearest
3/D (+dV/4 for D under 24), and mid with no gain (D <= 0); the loop closes
(hold = 0) from there, 9 cycles after the last window where the filter
already is (-dV, or mid after a probe) and 17 from any other step (the
filter's hold settles in 16); fll_en rises half a reference cycle
after the divider's release (a falling-edge flop), so the PFD's first
reference pulse meets a released divider; fll_en falls with hold.

ACQUIRE (rtl/seq.sv). From the closing the logic waits for the lock
monitor for at most ACQUIRE_LIMIT reference cycles (romsa_ctrl's parameter,
702 cycles, 2.81 µs: twice the slowest acquisition, closing to locked,
of the DR-2 sweep on the committed fits, 351 cycles at ff N = 18 in the band
just slower than the target with BAND manual and the lock offset +10 ps;
the slowest automatic start took 179, ss N = 14; `make model-sweep`,
2026-12-22 03:30 UTC). On the time-out acquire_fail is set, the sequence stops
(no retry: a guard against a hang, PR-3), busy falls, and the macro stays
enabled with the loop held open at mid (hold = 1, vsel = 000, fll_en = 0)
until the next start; NDIV, BAND and TRIM are writable again.

Reference watchdog (rtl/ref_watchdog.sv, CR-7). Every other flop of the
logic runs on the reference, so a stopped reference is seen from the ring's
side: the macro's ring_div16, the ring divided by 16 in TSPC stages that
only the macro's en resets (no standard cell runs at the ring's 12.5 GHz),
clocks a watchdog, held in reset by presetn or en low and released on
ring_div16 through two flops, that samples a 3-bit Gray count of reference
edges through two flops. While a sequence runs or the loop is locked, 8
watchdog cycles without a change trip it. The trip clears at once, without
a reference edge, the sequencer (to IDLE: busy low, the ACQUIRE wait gone,
hold = 1 so the loop opens at the ladder step vsel holds, fll_en = 0) and
the lock monitor (locked and its quiet count to 0); en and n stay. It is
released two reference edges after the reference moves again, and sets
STATUS.ref_lost on those edges; with auto-relock the sequence then reruns.
A watchdog cycle is 16 ring cycles, 4.6 ns at 3.5 GHz, so locked falls about 11 cycles,
50 ns, after the last reference edge (100 ns allowed; in the logic bench,
tt fit, N = 16, about 4 GHz, 41.0 to 44.5 ns, its figure
watchdog_clear_ns: `signoff sim signoff/romsa.toml logic`, 2026-12-23
02:00 UTC); at the fastest
band (12.5 GHz at ff's window end) it is 1.28 ns, the clock the flow
constrains for ring_div16, so a reference period 1 % long spans at most 4
of the 8. It does not trip at start-up (armed by the
sequence), in IDLE, with the divider held (it does not use div_clk), or
with the reference 1 % slow or fast (the logic bench's cases).

Band choice (rtl/band_search.sv, rtl/trim_cal.sv). The search ends on the
slowest band B still fast at Vc = 0, so B locks between a band step below
mid and mid. After a search (not with BAND manual) the logic moves to band
B + 1 when that band locks nearer mid within dV/2, judged from counts it
already has, in half counts h (2C + 1 with no divided edge in a window's last
half cycle, 2C with one):
- B + 1's own 32-cycle count at Vc = 0 read 63 (half counts), so it runs 0
  to 1/64 of N x f_ref slow at mid. Where B is even, bit 0's trial was
  B + 1. Where B is odd, B + 1 was tried on a 16-cycle window (1/32 of f a
  half count); when that read 31 and the two conditions below hold, the
  trim probes B + 1 at mid on 32 cycles after its windows (52 cycles with
  the filter's settling) and moves back to B if the probe reads less;
- the trim's chord h+ - h- on band B exceeds 12, so that 1/64 of f lies
  within dV/2 of control on it (the ring's gain holds there; above dV/2 it
  falls to 0.75 of the chord and beyond dV to 0.2 to 0.4);
- h+ + h- - (4 x 96 - 1) > 6: band B runs above the target at mid by more
  than 6/384 of f, B + 1's whole 1/64, so B + 1 is the nearer for certain
  (with 6 or less and a chord over 12 half counts, B lies within dV/2 of
  mid, where the ring's gain holds: doc/notes/logic-limits.md).

The band step is 2.6 to 6.6 % of f over the corners' bands that reach 3.5
to 4.5 GHz (fits of run C6), so the rule measures both sides rather than
holding a fixed half step. On a move, BAND changes to B + 1 as the trim's
last window closes (or its probe starts), the filter is held at the ladder
step nearest 3/D, the middle of B + 1's range 0 to 6/D (+dV/4 for D under
24), and the loop closes 16 cycles later, as after any change of ladder
step; the trim code stays the one the chord of band B gives. Band 31 is never passed (a search that ends there has failed:
band_fail). A manual band is kept as written, or refused (below).

Reach (rtl/trim_cal.sv, CR-8). With W = 96 cycles a window and the half
counts h+ and h- above, the lock control lies at vc_L = dV (4W - 1 - h+ -
h-) / (h+ - h-): past +dV exactly when 2 h+ < 4W - 1 = 383 (the ring slower
than N x f_ref even at +dV) and past -dV exactly when 2 h- > 383 (faster
even at -dV). Past +dV the ring's gain falls to 0.2 to 0.4 of the chord the
trim set and the loop rings, slips a ring cycle or drives the control out
of its window (design review DR-2), so the logic refuses such a band, with
BAND manual or automatic (range_fail, STATUS.band_fail, the sequence
stops as after a failed search). A band past -dV is refused only with BAND
manual: the automatic search's band lies at most a band step below mid,
and at ss the band step is about 2 dV, so on the committed fits the
automatic start at ss N = 14 and 18 lies past -dV (-1.31 and -1.11 dV) in
normal operation and locks from -dV (doc/notes/logic-limits.md). After a band move the check is not made (the
move's rule places B + 1 within dV/2).

Manual band (CTRL.band_manual; rtl/trim_cal.sv, rtl/seq.sv). A start with
BAND manual skips the search and always runs the trim's two windows at +dV
and -dV, with TRIM automatic or manual; a manual TRIM keeps its written
code (only the counts are used, and trim_fail is not set). A band past
either trim point is refused. What the user sees:
- the writes of NDIV, BAND, TRIM and CTRL are accepted (no PSLVERR: a band
  is judged by measuring it, not when written);
- STATUS.busy for the warm-up and the two windows, then busy falls with
  STATUS.band_fail set (sticky until a write of 1 clears it), about 0.96 µs
  after the start; locked never rises, lost_lock and trim_fail are not
  touched;
- BAND reads the manual band, TRIM the written code (TRIM manual) or 9
  (TRIM automatic, the value every start loads);
- the macro stays enabled with the loop held open at mid control (hold = 1,
  vsel = 000, fll_en = 0), as after a failed band search, until the next
  start; a start with BAND automatic then searches and locks as usual.

Otherwise the loop closes from the ladder step nearest the lock control, as
after an automatic trim: 2 x 116 + 9 cycles (closing from -dV) or
2 x 116 + 17 (from any other step) after the warm-up. Where the target lies
within half a count of a window (1/384 of f) of the band's frequency at a
trim point, the reading depends on the ring's phase when the divider is
released (DR-2 sweep, doc/model.md).

## Model parameter file (model/, one a corner)
Plain text written by `model/fit.py`, one `name value ...` a line, `#`
comments; the model reads it at time 0 (plusarg `+params=FILE`) and stops
with an error on an unknown name, a missing one or an unparsed line.
Units are SI (s, V, A, Hz, F, Ohm). The names and the equations that use
them are in `doc/model.md`.
