# pfd_dz: fll_active stuck high

What failed: in the 250 MHz fll run (tt, ref shaped like the pulser's pulseb,
low for 60 ps), fll_active went high after the first qualified pulse and
never fell again, though later cycles had no pulse.

Cause: the flag's clear pulse was three gate delays wide (about 15 ps). The
flag is a set-dominant loop (complex gate, two PMOS in series on the clear
path, then an inverter); 15 ps was not enough to flip it, so the flag was
never cleared.

Fix: the clear pulse is now five gate delays (about 25 ps), the flag gate's
clear-path PMOS have two fins, and the cell states that ref must stay low
for at least 40 ps before each rising edge.

Later: the flag and its clear were rebuilt with fewer devices (note
"pfd_dz: 204 FinFETs, a quarter of the loop deck"); the clear is now an RC
pulse of about 44 ps at tt, and the flag gate's set path is two 2-fin PMOS.
