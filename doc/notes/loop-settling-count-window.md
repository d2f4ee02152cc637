# loop settling run: ring cycles counted 17 and 15 in lock

**Failed.** The per-cycle trace of the settling run counted ring cycles
between the edges of a window one ref period wide, centred on the sampling
instant.  At lock, ph0 crosses at the sampling instant, so a crossing
sits 16 ring periods away, on the window's edge.  A picosecond of
movement from one cycle to the next then put that crossing in both windows
or in neither, and the trace read 17 and 15.

**Fix.** Ring cycles are counted in the same window shifted by half a ring
period (125 ps at 4 GHz), so that its edges fall half way between
crossings while ph0 stays within 125 ps of the instant.  The known-answer
test `test_crossing_on_the_instant_counts_once` moves ph0 by +-1 ps from one
cycle to the next around the instant; the centred window read
15, 17, 15, ... there.
