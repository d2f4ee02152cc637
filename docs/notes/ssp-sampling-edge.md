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
