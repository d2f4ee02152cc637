* lf_dv -- the loop filter's trim points: hold = 1 with vsel 01 (+dV) and
* 10 (-dV), the control the ladder puts across vcp - vcn (model/fit.py).
* The filter is the only load: the ladder's differential tap resistance is
* about 0.1 kOhm, so the gm's sub-uA output would move it by < 0.1 mV.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vhold hold 0 {vdd}
Vs2 vsel2 0 0
Vs1 vsel1 0 0
Vs0 vsel0 0 {vdd}
Xlf vcp vcn hold vsel2 vsel1 vsel0 vdd 0 loop_filter
