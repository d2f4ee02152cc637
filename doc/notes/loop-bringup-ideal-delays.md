# loop bring-up: ideal delay lines stall the behavioural deck

**Failed.** The first behavioural loop deck (benches/behavioural/) ran
5 ns in under a second and then made no progress for minutes.

**Cause.** The behavioural buffer and pulser delayed their edges with
ideal transmission lines (T elements); with a 4 GHz edge train on four
buffers the lines' breakpoints collapsed the time step.

**Fix.** Delays in the behavioural blocks are XSPICE digital buffers
between adc and dac bridges, with every delay set (the 1 ns default
would be wrong); the 150 ns deck then ran in 12 s.
