# sampler bench: no operating point at ff with cgm_bias

**Failed.** At ff (-40 C) the lock deck's operating point with cgm_bias
did not converge (gmin and source stepping failed, "trouble with node
xcgm.enb"), so the bench fell back to an ideal bias; with wire loads
doubled a seed run stopped with "Transient solution failed".

**Cause.** The hold nodes float through off switches at t = 0: at -40 C
only fA leakage and rshunt define them, and the Newton iterations did not
converge with the bias loop in the same matrix. cgm_bias alone converges.

**Fix.** An .ic (without uic) on the hold nodes at the input common mode
holds them while the operating point is solved. It also keeps the gm's
input common mode right at t = 0, which matters now that the gm's common
mode is its own CMFB's (slow: ~0.3 uA into 200 fF). No change to cgm_bias.
