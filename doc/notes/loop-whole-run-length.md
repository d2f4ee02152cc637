# The whole deck's settle: too short a run to see lock

**Failed.** `make loop-whole` (benches/whole.py: the whole transistor deck
at tt, N = 16, trim 8, the filter released from mid in the band nearest
4 GHz at mid, band 12; 389 ns at 1 ps), run on the blocks of commit 93b7004
in a copy of the tree, 2026-12-21 15:22 to 18:47 UTC (11 828 s of ngspice,
33 steps a second, stopped for 43 minutes while CI ran), printed
`locked = 0`: fll_active high from cycle 5 to the end (cycle 96), the ring
at 3.984 GHz and vc = -53.9 mV at the end.

**What the trace shows** (whole_trace.csv of that run, one row a
reference cycle): the divided edge against the sampling instant goes from
+19 ps (cycle 2) to -870 ps (cycle 39, vc -43.6 mV), then comes back:
-620 ps at cycle 71, -221 ps at cycle 95, closing about 18 ps a cycle. The
FLL is pulling the edge in, not parked: at that rate it reaches the dead
zone (D about 62 ps at tt) near cycle 104, after which the sampling loop
must settle and the lock monitor count 64 quiet cycles, near cycle 170
(about 680 ns).

**Against the model.** The model from the same closing (`sim.lock` on
model/fit_tt.params, N = 16, the logic closing from mid in band 12 with the
ring 1 % fast, 2026-12-21 18:50 UTC) keeps fll_active high for 106
cycles, with the edge's largest lead -552 ps at vc -21 mV, and locks 2.566
us after reset release. The transistor deck's lead is larger (-870 ps) and
its control goes further (-56 mV against the fit's lock control of
-28.4 mV): the ring runs faster than its table while its floating band
plates settle from their preset (doc/notes/hold-model-agreement.md, key
ring_creep), so the FLL must pull it further. The cycle count to the dead
zone is about the same.

**Cause.** whole.py's run length assumed about 32 cycles to acquire
("TSTOP: 97 ref cycles, ~32 to acquire, then 64 judged"); a start from mid
with the ring 1 % fast takes over 100 cycles of FLL alone, as the model
already showed.

**Fix, not made.** A run of about 190 cycles (760 ns, about 5.3 hours of
one core at this speed) judged as now, or a start from the trim point the
logic would choose; the plates' creep is the separate key ring_creep. Not
recorded as lock or as a failure to lock.
