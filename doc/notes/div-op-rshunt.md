# divider: no operating point without a shunt

**What failed.** The first divider deck stopped at the operating point
("timestep too small, initial timepoint") at tt.

**Cause.** TSPC stages leave nodes floating in one clock phase (the latch
and output nodes while their clock is low), so the DC matrix is singular.

**Fix.** Every deck that holds the divider sets `.option rshunt=1e9` (about
0.7 nA a node, 1 us with 1 fF: far slower than any clock phase). A top-level
deck with the divider needs the same option.
