# loop bench: a failed run still printed its end marker

**Failed.** With the transistor divider swapped in, the operating point
failed ("Transient solution failed", vdd nan), yet the deck's end marker
printed, and the bench read a stale raw file from an earlier run.

**Cause.** The control block's `echo` after `run` executes even when the
run aborted; the raw file of a previous run was still in the folder.

**Fix.** benches/lib/ngspice.py refuses a log that holds ngspice's
abort messages; the loop bench deletes its raw file before the run and
refuses one that stops before TSTOP.  The deck sets `.option rshunt=1e9`
for the divider's floating TSPC nodes (see div-op-rshunt.md).
