# ring: the first cell did not oscillate

**Failed.** First cut of delay_cell (40-fin slvt pairs, no fixed load, slow
pair behind a 2 k x 20 fF gate RC): the four-cell ring with its cml2cmos loads
settled at a DC point at tt (transient, 8 ns, 2026-12-20). A 96-fin pair also
settled. The cell's DC gain was 2.4.

**Cause.** An AC run of two cells in a chain showed the stage phase never
reached the 45 deg a four-stage ring needs: it peaked at 29 deg. The node
capacitance is small on this kit (a 96-fin slvt gate is ~4 fF, an 80-fin off
switch ~1 fF of drain), so the load pole sat above 12 GHz. The slow path's lag
alone goes away at high frequency, where the slow pair's share is filtered out.

**Fix.** An explicit fixed load (47 fF a node) makes the load's R*C the
dominant pole; the pairs went to 160 fins (gm/I ~ 20, gain ~2.4 at
I*R = 0.25 V). The ring then oscillates in every band.
