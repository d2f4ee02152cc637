# cp: each pulse moved the vcp/vcn common mode by about 0.9 fC

**What failed.** In the first whole-loop run the common mode of vcp/vcn fell
from 0.349 V to 0.321 V in 50 ns while the pump fired (note "loop: first
whole-deck runs at tt").  The pfd_cp bench gave, for one pulse at +300 ps,
+12.31 fC into vcp and -13.19 fC out of vcn at tt: -0.87 fC of common mode
a pulse (-0.87 at ss, -0.97 at ff), into about 0.15 pF that only the gm's
CMFB holds.

**Cause.** Three parts, found by fitting charge against skew and by a
cp-alone run with ideal pulses:
- current, -1.9 to -2.3 uA (PMOS 3.1 % weak at ff, 5.6 % at ss): the copy
  that feeds the PMOS diode ran at Vds 0.26 V against the outputs' 0.32 V,
  and the PMOS diode at Vsd 0.36 V against the outputs' 0.31 V.  DIBL at
  20 nm made both errors a few percent, in the same direction.
- kick: a PMOS switch turning on swings its mirror's source by 0.3 V, which
  pushed pbias up by 70 mV through the mirror's Cgs; the PMOS delivered
  little for its first 50 ps (about -0.4 fC a pulse with the larger mirror).
- timing: the NMOS switch's gate, an inverter of the PMOS switch's gate,
  fell about 10 ps after the PMOS switch had shut.

**Fix.** PMOS diode 5 fins and output mirrors 25 fins (2 uA/fin, ratio
still 5): the diode's Vsg falls to vdd/2 minus the switch drop, so the copy
and the diode both sit at the outputs' Vds (within 6 mV at every corner;
the shift is PTAT like the error).  Bypass capacitors on the mirror gates
(100 fF pbias to vdd, 50 fF ibias to vss).  4-fin pull-down in the NMOS
switch-gate inverters.

**Figures** (pfd_cp bench, build/work/pfd2/run_{tt,ss,ff}, 2026-12-20
18:29-18:44 UTC): q_cm_p300_fc / q_cm_n300_fc -0.027 / -0.033 fC at tt,
+0.029 / +0.028 at ss, -0.052 / -0.034 at ff, against 0.2 fC;
icp_mismatch_pct 0.18 / 0.35 / 0.36 (was -3.9 / -5.6 / -3.1).  Leakage
unchanged: leak_na 0.07 / 0.49 / 0.02.

**Bench.** The bypass capacitors take nanoseconds to settle from a uic start
at zero, and the uic start leaves the nodes between the switches and
mirrors near 0.1 V instead of about vdd/2; a first pulse then carries 0.05
to 0.15 fC of start-up error.  The bench now gives the cp its own operating
point as .ic, runs each sweep as one transient (4 ns with en low, four
warm-up pulses, then one slot of 1 ns a skew), and prints q_cm_p300_fc,
q_cm_n300_fc and q_cm_max_fc.
