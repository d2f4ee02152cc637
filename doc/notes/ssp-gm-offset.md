# gm: offset of a one-stage folded transconductor

**Failed (hand sizing, before simulation).** A degenerated NMOS pair folded
into PMOS cascodes, with Gm ~2 uS and ~1 uA a branch, cannot reach 12 mV at
3 sigma. Every current source that carries a DC current I into an output
refers its threshold mismatch to the input as sigma_Vt * I / (Gm * V_eff),
V_eff being its degeneration drop plus n*Ut (at most ~0.13 V under the
PMOS sources at 0.665 V). With I = 0.75 uA that is ~2.8 sigma_Vt per
source: ~2000 fins each, and the fold node then too slow (tens of MHz).

**Cause.** Gm is tiny against the gm of any device biased in the uA range,
so output-branch current mismatch dominates, not the input pair.

**Fix.** Two stages: a resistor-loaded, resistor-degenerated first stage
(10 uA, gain ~1.6, trimmed; only its input pair mismatches) ahead of a PMOS
pair at 0.15 uA a side that drives the filter nodes directly, with
1 MOhm-degenerated sinks set by a gate-sensing CMFB. Sensitivity run at tt:
input pair 2.0 mV, stage-2 pair 1.4 mV, sinks 0.6 mV sigma each side
(before the pairs were raised to 150 and 100 fins); 50 seeds: 3.6 mV sigma.

**Still short at ss (2026-12-20).** After the headroom and CMFB changes
(notes ssp-gm-headroom, ssp-gm-cmfb-replica) the gm alone is 11.8 mV tt,
12.5 ss, 11.6 ff at 3 sigma (sampler bench, hand runs 18:28-18:51 UTC;
ss: mean 1.3 mV, sigma 3.75 mV). By hand: input pair 2.3, stage-2 pair
2.0 (2.8 / A1) mV sigma. 200-fin sinks moved the 50-seed output-current
sigma only from 6.15 to 6.09 nA (scratch DC deck, ss): the pairs dominate.
Next steps: the stage-2 pair at 200 fins (~0.03 V less Vsd at ss) or more
stage-1 gain; neither run yet.
