# pulser: width window narrower than the corner spread

**Failed.** First cut (five stacked rvt inverters into a small NAND):
ff 55 ps, tt 77 ps, ss 114 ps. Re-centred, the ss/ff ratio of 2.07 still
does not fit the 40-80 ps window (2:1). Upsizing the NAND and output stage
for matching later pushed an slvt chain to 1.9:1 (ss 80.6 ps).

**Cause.** Gate delay spreads about 2:1 from ff cold to ss hot; rvt, with
the least overdrive, spreads most.

**Fix.** slvt stacked inverters (1.8:1), three of them, the last driving the
NAND's large d3 inputs (16 + 24 fins): a slow heavily loaded ramp into a
strong gate spreads least, 1.63:1. With the sampler load: ss 75, tt 56,
ff 46 ps (pulser probe).
