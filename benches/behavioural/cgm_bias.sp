* Behavioural bias (loop bring-up only): the outputs are left unloaded.
.subckt cgm_bias en ibias_gm ibias_cp ibias_pul vdd vss
R1 ibias_gm vss 1meg
R2 ibias_cp vss 1meg
R3 ibias_pul vss 1meg
.ends
