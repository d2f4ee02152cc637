# How the blocks work

The netlists under `analog/` open with one line and keep the reason for each
size beside its device. This page gives the operation of the blocks that
those short lines leave out. Ports are in `doc/interfaces.md`.

## cgm_bias

Each output sources ~10 uA (tt) from vdd into the user's diode-connected NMOS.  Core: I = f(K)/R (weak/moderate inversion: I*R ~ n*Vt*ln K), so a transconductor biased by a copy has gm ~ 1/R and tracks the resistor spread. en low: PMOS gate line to vdd, NMOS gate line to vss, start-up sense off and its inverter broken: no current path but leakage.

## pulser

pulse = b AND d3 AND en, with b = ref buffered and d3 = b inverted and delayed by three slow inverters: pulse rises one NAND plus one inverter after ref, and falls when d3 falls, i.e. its width is the chain delay. pulseb (complement) drives the sampler's PMOS switches; pulse drives only the half-size dummies.  en low forces pn high: pulse low, pulseb high, switches off. Width over corners: the window 40-80 ps is only 2:1, while a plain gate chain spreads ~2.1:1 (rvt) or ~1.8:1 (slvt) from ff cold to ss hot.  The chain is stacked slvt (two 1-fin devices in series a side), and its last stage drives the NAND's large d3 inputs (16 + 24 fins): a slow, heavily loaded ramp into a strong NAND spreads least (1.63:1). Widths with the sampler load (pulser probe): ss 75, tt 56, ff 46 ps. Output stage: the sampling edge is pulseb, the reference edge pulse, and their skew must not scatter with threshold mismatch.  pulseb is pulse inverted (one stage): only that stage's mismatch moves the skew (0.07 ps sigma at ss), where two parallel paths from pn moved it 0.37 ps sigma (note ssp-sampling-edge).

## sampler

Tracks while pulse is high, holds from pulse's falling edge (the sampling instant) for the rest of the 4 ns ref cycle; outp/outn drive the gm. The input sits at vdd - 0.125 V common mode (0.45 .. 0.70 V): an NMOS switch would have ~0.1-0.25 V of gate drive, so the switches are PMOS (Vsg ~0.58 V), opened by pulseb rising one inverter after pulse falls. Tracking lag: the held voltage follows the input through Ron * Chold (~0.25 k x ~14 fF ~ 3.5 ps at tt, more at ss), i.e. it is the input a few ps late; the switches open ~8-10 ps after pulse falls (pulseb's edge, and they turn off before its midpoint), which puts the effective sampling instant near pulse's fall (sampler bench, spe_ps_mid). Hold droop: through the off switches each hold node leaks toward its input's mean, i.e. the held difference decays toward zero.  slvt switches at ss (125 C) lost 18% of it over the 3.9 ns hold, so the lock slope fell to 65% of Gm*Ks and every gm offset and Vc error counted 1.5x; rvt leaks ~50x less (0.8% droop at ss).

## loop_filter

Zd(s) between vcp and vcn = (R + 1/sC1) || 1/sC2: R 10 k, C1 16 pF, C2 0.6 pF (zero 1 MHz, pole 27 MHz).  R runs vcp -> x, C1 x -> vcn (floating).

hold high forces vcp, vcn and C1's plate x through one NMOS switch each (Sp, Sx, Sn) from two select nodes sp, sn.  A mux of strong switches puts sp on tap +K and sn on tap -K of a resistor string, 325 : 8 x 15 : 330 Ohm between its two enable switches, whose taps sit at vdd/2 + K dV/8 (K = -4..4, dV = vdd x 120/840 = vdd/7, about 0.1 V), so the held control is Vc = K dV/4 at the common mode vdd/2:

    vsel[2:0]  000   001   010   011     100    101    110    111
    Vc         0     +dV   -dV   -3dV/4  +dV/4  +dV/2  -dV/4  -dV/2
    K          0     4     -4    -3      1      2      -1     -2

000 (mid, C1 empty), 001 and 010 (the trim points) are the codes of the two-bit filter, at the same levels, dV and common mode (99.73 mV at tt, the committed fits' value).  Why a ladder: the loop closes from the step nearest the lock control that the trim's counts predict (design review, CR-6 and PR-3).  A band the search finds is fast at mid, so its lock control lies between -dV and 0 (+dV makes the ring faster); after the logic's band move, between 0 and +dV/2.  Three bits cannot hold the nine steps of dV/4 with mid and both trim points, so +3dV/4 is the one left out.  The model takes each level as K/4 of the trim-point levels; the string gives that ratio by construction, and the bias bench prints each level's error against it (ladder_err_pct_CODE, in % of dV/4; at most 0.001 % at tt, ss and ff, against +-5 %).

Decode: vsel is decoded without hold (a NAND2 predecode of vsel1, vsel0 and a NOR2 line driver a code with vsel2), so only hold moves the filter switches: with the ladder off every tap sits within 0.2 mV of vdd/2, and a mux that follows vsel then leaves the off filter switches as the mid tap did.  On release the filter switches open two stages after hold falls and the ladder turns off two stages later, so the taps stand until the switches are open.  vsel should not change in the reference cycle in which hold falls: a mux change racing the switches' opening could move C1's charge by about 2 % of the step (an estimate: some 50 ps of overlap against Sx C1 of about 3 ns at tt; not simulated).

Only Sp, Sx and Sn touch the filter.  They are lvt (a third of slvt's leakage per unit of on-conductance at 125 C) and sized to the leakage limit, about 108 fins a side at ss with a node at 0.2 V: Sx 88 and Sp 16 fins on the vcp side, Sn 96.  C1's charge flows through Sx and Sn, so Sx has the fins and Sp keeps only what the gm's sub-uA current needs (about 1.1 k at tt).  The mux (slvt, 512 fins a switch, leaky but off the filter) and the string set the rest of the path: at ss, Sx 0.25 k, Sn 0.16 k, the mux 0.05 k and the string 0.12 k between the trim points' taps (ngspice operating points of the filter alone, code 001, with 100 uA pushed through, 2026-12-22 about 03:25 UTC).  The string draws 0.83 mA (tt) only while hold is high; hold low leaves two 120 k keepers (about 3 uA) holding the taps at vdd/2.  That current is the least the settling allows: with the string's resistance scaled up 1.5 times (0.55 mA) the +dV -> -dV step took 63.6 ns at ss, and at twice (0.42 mA) 69.9 ns, against the logic's 16-cycle wait of 64 ns (ngspice on the bench's ladder deck, 2026-12-22 about 03:14 UTC; the note "loop_filter: the trim step settled in 65 ns at ss against 64").

Settling under hold, to within 1 mV of each code's operating point, over every step the logic can ask (mid and both trim points to every other code, 21 steps; the bias bench's ladder deck): the slowest is the trim step +dV -> -dV, 37.5 ns at tt, 57.4 ns at ss and 22.8 ns at ff; steps from mid take at most 32.7, 49.7 and 19.9 ns; hold rising at Vc = +-0.3 V (a relock from the window's ends) settles to mid in 29.4, 48.1 and 16.7 ns (`signoff sim signoff/romsa.toml bias --corner C -j 1`, commit fb1e213, 2026-12-22 03:48 to 03:55 UTC, 1.9 to 2.4 minutes a corner with the machine loaded).  The held levels at ss and ff are 92.87 and 105.53 mV for dV; at the crossing ss, -40 C, 0.665 V with fast passives, 91.59 mV, the trim step 46.3 ns and the hold's rise 41.3 ns (03:57 to 03:59 UTC).  Filter leakage with hold low: 0.19, 0.96 and 0.30 nA at tt, ss and ff (the same runs).

## cml2cmos

Pseudo-differential, AC-coupled: each input drives a small coupling cap into an inverter held at its own switching point by a replica (in = out) through a large resistor, so the first stage slices at the input's centre at every corner and the duty stays near 50 %. A weak cross-coupled pair after the second stage keeps the two sides complementary. out is in phase with inp (out high while inp > inn). Both inputs see the same load.

## div23

Two TSPC flops clocked by ck, each with its logic folded into the first (p-latch) stage so the toggle loop is one flop long:
    q   <= ~(q | e & p)       (divide by 2; one extra ck cycle when e & p)
    eb  <= ~(modin & q)       (e = ~eb: end-of-cycle pulse, one ck cycle wide)
fo = q buffered (clock of the next cell, rising with q); modo = e goes to the previous cell's modin; modob = eb. rst (active high, must be released while ck is low; the divider retimes it) forces q = 0 and e = 1: the state right before a division period ends, so the chain restarts as if it had just produced an output edge. A stage-3 output is dynamic while ck is low.

## div_ctl

The reset is retimed on the falling edge of clk (a flop on clkb), so the 2/3 cells leave reset while clk is low; rsto is the retimed, buffered reset. The range extension follows Vaucher: modin2 = e3 | ~n4 = ~(eb3 & n4), so with n4 = 0 the third cell ends every cycle and the chain divides by 8..15, and with n4 = 1 by 16..31. div_clk is e1 retimed on clk, so its rising edge comes one flop after a clk rising edge whatever the ripple delay of the chain. It is high 2 to 3 clk cycles a period, and high while rst holds the divider.

## divider

The ratio is N = n[4:0]; any code 8..31 divides by itself and 0..7 divide by N + 8. Four div23 cells in a Vaucher chain (16..31) with range extension on the third cell (8..15) by div_ctl. div_clk rises one flop delay after a clk rising edge, once every N clk cycles; after rst falls, the first rise comes on the N-th clk rising edge that follows the first clk falling edge after the release. It is a parent and only wires its leaves, four div23 cells and one div_ctl.

## ring_div16

The watchdog's clock: the ring's CMOS tap divided by 16, out = q4 through two inverters. Four TSPC toggle stages (the 9-transistor flop with q fed back to d, q = ~d sampled at each clock rise), each clocked by the q of the one before; the first runs at the ring's clock (up to 12.5 GHz at ff's window end) and is sized as div23, the others at 1 fin (2 for the series PMOS). en low (the macro's en, never div_rst) blocks each q's pull-up and pulls q to 0, so every stage but the first sits in its precharge phase and no node floats; the first clock rise after en (or en itself, released while clk is high) sets every stage and out rises, then once every 16 clock rises. A stage-3 output is dynamic while its clock is low. romsa_pll hangs it on the ph1 dummy buffer's output, so the ring's and the divider's loads stay as they were and clk_out carries only its 30 fF. 50 FinFETs.

## delay_cell

A fast and a slow NMOS pair share the resistive loads RLp and RLn. The fast pair is driven by inp and inn directly, and the slow pair by a copy of them delayed by an RC low-pass (Rgp and Rgn into the slow gates, which carry their own band capacitors so that the delay tracks the band, tau_g about 0.13 of the load's R*C in every band), so its output current lags. The control Vc = vcp - vcn steers a fixed total tail current between the two pairs, and the settled swing is the whole tail current times RL whatever the control. Vc > 0 puts more current in the fast pair and the ring runs faster.

The steering is a small pair (Nsa, Nsb, gates on vcp and vcn) with split tails (Nta, Ntb, gate itail) and a degeneration resistor Rdeg between its sources. Its drain currents go through 1:1 PMOS mirrors into NMOS diodes that set the big tails at x8, and fixed floors (Nflf, Nfls) keep about 18 % of the current in each pair. The total, 16 I(Nta) + 2 I(floor), holds within -1.7 % at Vc = +-0.1 V and -6.6 % at the window's ends.

The bands are five binary capacitors on each output, each in series with an NMOS switch to vss whose gate is the band bit, and a scaled copy on the slow gates. The code counts the units switched in, so code 0 is the fastest band. Every plate has a 200 kOhm keeper to vdd, so a plate whose switch is off rests at a DC level and never swings below vss (doc/notes/ring-band-plate-creep.md). The cell is non-inverting. Each input sees the fast pair's gate (160 fins) and 400 Ohm into the slow gate network.

## swing_bias

A replica of the cell's current path at 1/16 scale (split tail, steering device at vdd/2, PMOS mirror, NMOS diode, tail, plus a floor device, a fully-on pair device and a load of 16 RL) ends on node x. An OTA compares x with ref = (1 - k) vdd from a resistor string and drives itail, so I(cell) RL = k vdd with k = 0.36 at every corner, the resistor spread and the mirror errors inside the loop. With en low the string and the OTA's bias are cut and itail is pulled to vss.

## pfd_dz

PFD: two resettable edge-triggered flip-flops with D = 1 (U clocked by ref, D by div), each an "armed" latch a and an output latch q:

    a = not(rst or (clk and ab))   set while clk is low, cleared by rst
    q = a and (clk or q)           set by clk rising when armed, held, and
    cleared through a

so after a reset with clk high, q stays low until clk has been low and rises again.  rst = (qu and qd) or not en, delayed by three inverters; the raw pulses qu, qd always reach full swing (no dead zone of their own), and at zero skew both are high for the reset time t_rst (the late side's raw pulse ends about 80 ps after its edge at tt). Pulse qualifier (details at the devices): the leading side's lead (qu and not qd) charges an RC whose capacitance the ring's band code switches; the pulse is qualified when the RC crosses the gate's threshold before the other flip-flop fires, and then latches until the reset.  So no charge flows for |skew| < D, D ~ T_vco/4 at the band in use (about 62 ps at tt band 12, 66 at ss band 7, 60 at ff band 23), and beyond D the pump sees a whole pulse (from the decision to the reset, 59-73 ps or more at the grid point next to the edge in the pfd_cp bench) or none. The lagging side never fires: up and dn are never high together. band4..band0: the ring's band code (CMOS), the same bits as the ring's. Rising edges count.  up = div late (ref first): raise Vc.

fll_active (definition): high through the ref cycle [ref edge k, ref edge k+1) exactly when up or dn was high at some time in [ref edge k-1, ref edge k).  A pulse that straddles edge k counts in both cycles. How: a set-dominant flag (set while up or dn is high) is copied at each ref rising edge by a flip-flop (master open while ref is low, slave open while ref is high) whose output is fll_active, and is cleared by a pulse "clr" that starts 2 gate delays after the edge and ends when an RC (R2, C2 at node xc: ref delayed, reset fast while ref is low) reaches the NOR's threshold.  Measured after ref's edge (tt / ss / ff): clr 13-57 / 17-87 / 10-38 ps; the flag drops 11-17 ps after clr rises.  A straddling pulse (only dn can straddle: div first, dn ends t_rst plus 2 gates after the ref edge, at 79 / 111 / 58 ps before the reset gained two inverters, ~20 ps later since) outlasts the clear by 20 ps or more and so sets the flag again for cycle k+1.  A qualified pulse that starts within the master's setup (about 2 gate delays) before edge k counts in cycle k+1 only; every qualified pulse counts in at least one cycle. ref must stay low >= 40 ps before its rising edge (master transparent, X reset); the replica pulser's pulseb is low 40-80 ps. en low: both flip-flops held reset (up, dn low), flag and fll_active low, and the capture's master set to "no pulse", so the first report after en rises is of the first cycle with en high. Load balance: ref drives flip-flop U and the clock inverter plus the capture flip-flop's ref gates (4 P + 4 N fins); div drives flip-flop D and a dummy inverter of 4 + 4 fins, so ref and div see equal loads. Logic devices are 1-fin lvt unless noted; 2 fins where three are in series or a node is heavily loaded.  125 FinFETs (10 of them band switches).

## cp

up: current into vcp and out of vcn (raises Vc = vcp - vcn); dn: out of vcp and into vcn.  Each output has a PMOS source and an NMOS sink: a mirror device with its switch on the rail side, which keeps switch feedthrough off vcp/vcn. Bias: ibias is the gm's ibcp line (joined in loop_core), the gm's diode fed by a replica of its trimmed stage-2 tail units, so I_cp follows the trim code as the gm's saturated output does; this cell draws no current from the line.  I_cp / I_sat is then a ratio of fins, 80..110 at every code and corner. Common mode: every pulse puts a PMOS charge into one output and takes an NMOS charge out of the other; their difference lands on the vcp/vcn common mode, which only the gm's CMFB holds.  The two are balanced:

    - current: the PMOS diode Npd runs at the outputs' current density
    (50 nA/fin), so its Vsg, and pbias, sit where the output PMOS's do.
    - transients: Cbp (pbias to vdd, its rail) and Cbn (ibias to vss) hold
    the mirror gates against the switches' kicks (a 70 mV kick once
    starved the PMOS for 50 ps).  The ibcp line is 5 times the old bias
    line's impedance, so Cbn is 1 pF: at 50 fF the least whole pulse fell
    from 57 to 15 ps at tt (doc/notes/gm-stage2-trim.md).
    - timing: the NMOS switch gate (upe, dne) is an inverter of the PMOS
    gate; its 4-fin pull-down ends the NMOS pulse as soon as the PMOS one
    ends, so both conduct for the same time.

Leakage: an off switch passes its Ioff through the still-biased mirror device into the output.  The switch flavours are chosen so the two leakages on each output are equal and cancel: pmos_sram and nmos_rvt leak alike per fin at the hot slow corner (about 0.26 nA/fin at 0.35 V), so each output gets 20 + 20 fins. The PMOS reference branch carries a 2-fin replica of the switch so that mirror and outputs see the same stack. en low: all four switch gates off (the idle state).  The mirror gates are left to the bias: pulling them to the rails left the nodes between switch and mirror floating between two off devices, and at ff (-40 C) the operating point then failed to converge.  With cgm_bias off, the gm's diode takes the bias line, and both mirror gates, off. Headroom: outputs work over vdd/2 +- 0.15 V.
