# loop: first whole-deck runs at tt

**Run C** (build-folder run of the loop bench's deck, tt, band 12 at
4.067 GHz at mid control, filter preset at mid, 60 ns, 2026-12-20 17:05 to
17:46 UTC with eight other simulations on the machine: 24 steps a second).

What it showed, cycle by cycle after the divider reset was released
(5.1 ns): the ring 67 MHz fast, so the divided edge walked ahead of the
sampling instant (-40 ps after the first divided period, -250 ps, one
ring cycle, after ten); fll_active high from the fifth ref cycle; the
control falling the right way, -28 mV at 56 ns of the -45 mV that band 12
needs for 4.000 GHz; supply 3.03 mW.

**Failed (not a circuit fault, a cost).** The run was too short to judge
lock: the criterion needs 64 quiet ref cycles, and the run was kept short
because the deck costs about 25 minutes a 60 ns under load.

**Seen, to watch.** The common mode of vcp/vcn fell from 0.349 V to
0.321 V while the charge pump fired: the pump's NMOS side delivers about
1 fC a cycle more than its PMOS side (pfd_cp bench) into a common-mode
node of about 0.15 pF that only the gm's CMFB holds.  The swing bias's
replica expects vdd/2.  Fixed in cp (its PMOS mirrors resized, switch
drivers strengthened): the common-mode charge a pulse is now within
0.052 fC at +-300 ps at every corner (pfd_cp bench, 2026-12-20 18:29 to
18:44 UTC; doc/notes/pfd-cp-common-mode.md).
