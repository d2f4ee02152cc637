* sampler bench: hold capacitance and the sampler's input capacitance
* Switches open (pulse low, pulseb high), trim code 9, the gm biased at the
* current cgm_bias gave in the nominal lock run.
*  X1/X2: the hold nodes driven differentially (+-0.5 V ac): C_hold a side,
*         the gm's input and the switches' parasitics included.
*  X3:    a second sampler with its inputs driven differentially and its
*         hold nodes held: the load an open sampler puts on the ring's ph0,
*         which the ring's charge test already counts (the bench takes it
*         off the node capacitance it hands the copies).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vpu pulse 0 0
Vpb pulseb 0 {vdd}
Vip inp 0 @VCM@
Vin inn 0 @VCM@
Vt4 trim4 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 {vdd}
Ib vdd ibias @IBIAS@
X1 inp inn pulse pulseb hp hn vdd 0 sampler
X2 hp hn trim4 trim3 trim2 trim1 trim0 ibias op on ibcp vdd 0 gm
Vc op on 0
Vhp hp 0 dc @VCM@ ac 0.5
Vhn hn 0 dc @VCM@ ac -0.5

Vip3 inp3 0 dc @VCM@ ac 0.5
Vin3 inn3 0 dc @VCM@ ac -0.5
Vh3p hp3 0 @VCM@
Vh3n hn3 0 @VCM@
X3 inp3 inn3 pulse pulseb hp3 hn3 vdd 0 sampler

.option gmin=1e-15
.control
ac lin 1 1e9 1e9
let c = -imag(i(vhp))/(2*pi*1e9)/0.5
echo c_hold = $&c
let ci = -imag(i(vip3))/(2*pi*1e9)/0.5
echo c_in = $&ci
echo romsa_run_finished
.endc
.end
