# pfd_dz and cp: no DC operating point at ff

What failed: at ff (-40 C, 0.735 V) every pfd_cp transient stopped before
its first step: "Dynamic gmin stepping failed ... source stepping failed",
all pfd_dz nodes NaN. The same decks ran at tt and ss. cp alone with en low
failed the same way.

Cause: in cp, en low pulled both mirror gates to the rails, which left the
node between each switch and its mirror device between two off devices; at
-40 C their leakage is below 1e-16 A and the node has no usable DC path.
pfd_dz has the same kind of node inside its complex gates (the middle of an
off series stack in a reset flip-flop, e.g. with en low). The operating
point of pfd_dz + cp at ff converges with `.option rshunt=1e9` and still
fails with rshunt=1e12, which points to these floating nodes.

Fix: cp no longer cuts the mirror gates with en low (the switches alone
are off; leakage stays within 1 nA, see the pfd_cp bench). The pfd_cp bench
starts every transient with uic, en held low for the first 300 ps, and
counts charge and checks only after 350 ps, so its leakage figures carry
no shunt current. A deck that needs an operating point with pfd_dz at ff
(the loop bench) needs uic or rshunt=1e9; note that rshunt=1e9 puts about
0.35 nA on each of vcp and vcn, a third of the cp's 1 nA leakage budget.

Later: the rebuilt pfd_dz still has no operating point at ff (tried
2026-12-20), so the bench still starts with uic.  Since the cp's mirror
gates carry bypass capacitors, the bench gives the cp its own operating
point as .ic and holds en low for the first 2.5 ns or more (note "cp: each
pulse moved the vcp/vcn common mode by about 0.9 fC").
