# sampler: the gm's output resistance hot, and a seed's operating point cold

**What failed.** The sampler bench at the corner crossings (`make
crossings`, `signoff sim signoff/romsa.toml sampler --corner C --at ...`,
2026-12-21 15:48 to 16:11 UTC):

| case | row | figure | limit | nearest sign-off corner (run C6) |
|---|---|---|---|---|
| ff, 125 °C, 0.665 V, R 0.8, C 0.85 | gm_rout | 19.62 | ≥ 20 | 31.46 (ff) |
| ff, 125 °C, 0.665 V, R 1.2, C 1.15 | gm_rout | 18.82 | ≥ 20 | 31.46 (ff) |
| ss, −40 °C, 0.665 V, R 1.2, C 1.15 | every row | no figure: seed 44's lock transient stops in its operating point | | |

static_phase held wherever the bench ran: 3.67, 3.38 and 3.39 ps against
5 (3.83 at ss).

**Cause, gm.** Gm·Rout is the stage-2 pair's intrinsic gain times its
degeneration, which falls with temperature and with the fast corner's
DIBL; the sign-off ff corner is cold (31.5) and ss hot is slow (23.2), so
no sign-off corner has both. At ff 125 °C with slow passives Rout is
11.2 MΩ at Gm 1.67 µS. On the bench's own gm DC deck (a copy of its
cells, 2026-12-21 16:37 UTC) the stage-2 pair N3/N4 at l = 40 nm gives
Rout 20.7 MΩ and Gm·Rout 35.0 at the same Gm (1.69 µS); the sinks at 80 nm
instead lower it to 17.4, so the pair, not the sinks, sets Rout there.

**Cause, bench.** With seed 44's thresholds, at ss −40 °C, the operating
point of the lock deck reports a singular matrix at the internal nodes of
the sampler's dummy devices (drain tied to source) and stops. The solver
is on an edge there, not the circuit: the same deck converges with any
explicit gmin (1e-13 or 1e-15) or with rshunt 3e11, and with rshunt 1e11
the seed converges while the nominal deck with cgm_bias does not (ngspice
on copies of the decks, 16:30 to 16:35 UTC). The whole bench with `gmin =
1e-15` added to its lock decks (a patched copy on the crossing's header,
16:36 to 16:43 UTC, 6.7 minutes) ran all 50 seeds: static_phase 3.58 ps,
gm_rout 37.39.

**Mend (proposed, not made).**
- gm: N3/N4 at l = 40 nm; rerun the sampler bench at tt, ss, ff and the
  ff 125 °C crossings (static phase, Gm per code and I_sat move with it).
- benches/sampler.py: `.option gmin=1e-15` on the lock decks, as its gm DC
  deck has; rerun at every corner.
