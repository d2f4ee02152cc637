# loop_filter: hold settles in tens of ns, not ~10 ns

**Not met.** Under hold, a 0.1 V step of vsel settles to 1 mV in about 35 ns at
tt and slower at ss (bias bench, hold_settle_ns). The plan aimed at about
10 ns.

**Cause.** Under hold the filter must move C1's charge: 1.6 pC for a 0.1 V step
and 3.2 pC for 0.2 V. That charge flows through the select switch of x (Sx) and
of vcn (Sn), the mux and the ladder. Settling in ~10 ns would need about 130
ohm in that path at ss. The leakage limit (see the note on filter switch
leakage) caps Sx and Sn at about 100 lvt fins. At Vgs ~0.3 V and 125 C that is
~0.3-0.4 k each. The mux and ladder are already stiff (slvt mux of 256 fins;
ladder at 0.8 mA, drawn only while hold is high).

**Fix / what the integrator must do.**
- The logic waits at least 16 ref cycles (64 ns) after a change of vsel, or
  after hold rises, before it counts. The trim plan's 8-cycle gap is too short.
- While hold is high the charge pump must be off (en low). For a 5 uA
  disturbance the held Vc errs by about 4.5 mV at tt (~0.9 k). At 50 uA it
  would err by ~45-85 mV.
- A faster hold needs an active driver for C1: a class-AB buffer enabled by
  hold. Switches cannot do it within the leakage limit.
