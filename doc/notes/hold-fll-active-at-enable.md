# hold: fll_active rises when the FLL is enabled, before any pulse

**Seen** in run H1 (`python3 tools/handrun.py hold tt --out
build/h5/hold-tt`, tt, 2026-12-21 05:06 to 05:21 UTC, analog/pfd_dz.sp of
commit 65d4238): fll_en rose at 0.30 ns with the reference still low (the
PFD's ref, the replica pulser's pulseb, high) and div_clk low; fll_active
went high 23 ps later, and stayed high until 24 ps after the first
sampling instant (4.149 ns).  up and dn never exceeded 2 mV in the whole
run: no pulse set it.  pfd_dz's header says fll_active reports, through
a ref cycle, a qualified pulse of the cycle before, and is low while en is
low; the first report after en rises is then not of any pulse.

**Effect on the bench.** The first form of the bench read fll_active over
each cycle [s_k, s_k+1) and so charged this start-up report to cycle 1.
fll_active over [s_k, s_k+1) reports the cycle before s_k, so the bench
now reads cycle k's report over [s_k+1 + 100 ps, s_k+2) (100 ps for the
copy to settle after the sampling instant; the tenth cycle's report after
s_11 to the run's end, at least 150 ps), and prints the start-up report
before cycle 1 as a comment, not judged.

**Open (pfd_dz).** Whether a report with no pulse at enable matters to the
logic's lock detector is the logic's question; the capture flip-flop's
state at enable is the place to look.

**Since.** On the band-timed pfd_dz the start-up report was high at tt and
low at ss with the same cells (build/h5/hold-tt-r1 and build/h5/hold-ss-r1,
2026-12-21 06:03 to 06:24 UTC), and low at tt with the pfd_dz of 06:09 UTC
(`python3 tools/handrun.py hold tt --out build/h5/hold-tt`, 06:38 to 06:58
UTC).  The bench prints it either way.
