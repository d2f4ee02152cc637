# pulser + sampler: where the sampling instant sits

**Failed.** With pulseb = NOT pulse (one inverter) the switches opened
13.6 ps after pulse fell, and lock sat +5.3 ps from the sampling instant
(pulse falling, as the block contract defines it). After re-timing, a seed
run showed pulse's fall moving 1.7 ps against the switches' opening
(small output inverters, 3-4 fins), a 1.5 ps static phase error from the
pulser alone.

**Cause.** The PMOS switches sample on pulseb's rise, ~6 ps later than the
effective instant (tracking lag Ron*Chold plus early turn-off on the ramp);
pulse only drives dummies, so any skew between the two paths is error.

**Fix.** pulseb = pn through two inverters (pbi, then 24/18 fins), pulse =
pn through one (12/9 fins): pulseb rises ~6-7 ps after pulse falls, which
puts the effective instant on pulse's fall (spe_ps_mid ~0.1 ps at tt), and
the output inverters are large enough that mismatch scatters the skew by a
fraction of a ps. Physically the sampling edge is pulseb's rise; the bench
keeps the contract's reference (pulse falling) and prints pulseb_lag_ps.

**Failed again (seed runs, 2026-12-20).** The two parallel paths from pn
(pulse through one inverter, pulseb through two) scattered the skew by
0.24 ps sigma at tt and 0.37 at ss: the sampler and pulser's share of the
offset was ~10 mV at 3 sigma at ss against 6 mV. A one-device-at-a-time
sensitivity run at ss put 0.34 ps on the pbi NMOS and 0.21 ps on the pulse
NMOS; quadrupling those inverters' fins only took the total from 0.43 to
0.35 ps (their input, pn, slows as they grow).

**Cause.** Each parallel stage's threshold mismatch shifts its switching
point on pn's ramp, and the two stages' shifts do not cancel.

**Fix.** pulseb = NOT pulse: one pulse inverter (18/14 fins, sharp) and
one pulseb inverter (9/7 fins, sized for the ~9 ps skew). The pulse
inverter's mismatch now moves both edges together; only the pulseb
inverter moves the skew. Sensitivity run at ss: 0.12 ps sigma total for
pulser and sampler (was 0.43), two FinFETs fewer.
