# loop_filter: switch leakage into the filter at the slow corner

**Failed.** The first cut put three 96-fin slvt NMOS switches (one a tap) on each
filter node. With hold low it leaked 16 nA into vcn at ss (125 C) with
Vc = +0.3 V, against a limit of 1 nA (bias bench, leakage deck, ss, 2026-12-20).

**Cause.** With a filter node at 0.2 V and the gate at 0 V, an off switch has
Vgs = -0.2 V. At 125 C, slvt leaks about 33 pA a fin there, lvt about 6 pA and
rvt about 1.3 pA. At tt the figure is below 1 pA a fin for all three.

**Fix.** Each filter node (vcp, x, vcn) now has a single lvt switch, from a
select node (sp, sn). A mux of large slvt switches, which touch no filter node,
puts the select nodes on the ladder taps. With hold low the mux parks sp and sn
on the mid tap. The lvt switches are sized to the leakage limit: at most about
110 fins a side. Result: 1.0 nA at ss at Vc = +-0.3 V and 0.03 nA at Vc = 0.
The bias bench's figures filter_leak_na and filter_leak_mid_na give the values
for each corner.
