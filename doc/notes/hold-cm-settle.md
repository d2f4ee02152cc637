# hold: the calibration counted the control's common mode as kick

**Failed.** With the sliced gm and the plate keepers, the ten transistor
cycles at ss stopped correcting a +10 ps step (held = 0: +10.75 to
+13.09 ps, `signoff sim signoff/romsa.toml hold --corner ss`, scratch
branches, 2026-12-21 23:15 to 23:22 UTC), where the model from the same
state fell to +1.8 ps.

**Cause.** The pre-run presets the filter at the control's common mode of
the gm alone (the tune's window, 326 mV at ss), and the whole deck settles
near 319 mV, with a time constant of about 5 ns. The ring's frequency
follows the common mode (0.9 GHz/V at ss with the 32-fin steering pair,
note ring-cm-sensitivity), so over the calibration cycles the ring slowed
by 2 to 3 MHz. The calibration took the ring's frequency from the pre-run
and counted the rest of each cycle's phase loss as the sampler's kick:
3.0 ps a cycle against about 1.2 ps. The lock control made up for a kick
that then faded, and the hold started off lock by about 0.6 ps a cycle.

**Fix.** Four cycles in lock first (the settle run), then the calibration
of two cycles from their end state. The kick and the ring's free frequency
come from a fit of ph0's crossings over the calibration's second cycle
(`free_and_kick`: a period with a drift term and a step at the sampling
instant), so neither the pre-run's frequency nor a moving common mode
enters them; the hold starts from the calibration's end state, as before.
The ring's steering pair went to 96 fins (note ring-cm-sensitivity), which
cuts the common mode's pull on the ring to about 0.4 GHz/V.
