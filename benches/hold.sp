* romsa hold bench: the whole transistor macro (analog/romsa_pll.sp) started
* in lock.  benches/hold.py fills every field written between at signs and
* runs it three times: a pre-run from the operating point with the reference
* held low up to one late edge (the ring's period and phase, the divider's
* first edge, the reference-to-sampling delay, and every node's voltage
* just before the first edge of the runs after it); then the calibration
* and the hold run, each continuing from that state (every node's .ic, time
* counted from it, the divider released and the FLL on throughout).
*
* Nets one level inside the macro: x1.ph0p/n, x1.vcp/n (ring and filter);
* x1.xcore.xlf.x (C1's plate), x1.xcore.prefb (the sampling instant:
* the replica pulser's pulseb rising), x1.xcore.sp/sn (the held sample).
.include @header@
.include @netlist@
.include @analog@/ring.sp
.include @analog@/divider.sp
.include @analog@/loop_core.sp
.include @analog@/romsa_pll.sp

* the macro's supply; the reference buffer has its own, so i(vdd) is the macro's
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Ven en 0 {vdd}

* reference: a PULSE source with 20 ps edges into two CMOS inverters (the
* source impedance the macro sees); the macro's ref pin drives two pulser
* input inverters (1 fin each), so 2 and 4 fins give ~10 ps edges
Vrs rs 0 PULSE(0 {vdd} @ref_first@ 20p 20p @ref_high@ @ref_period@)
Nr1p rb rs vddr vddr pmos_lvt l=20n nfin=2
Nr1n rb rs 0 0 nmos_lvt l=20n nfin=2
Nr2p ref rb vddr vddr pmos_lvt l=20n nfin=4
Nr2n ref rb 0 0 nmos_lvt l=20n nfin=4
Cwrb rb 0 {0.15f*wire_scale*cap_scale}
Cwref ref 0 {0.15f*wire_scale*cap_scale}

* codes: band, trim 9, N = 16; hold low with vsel 00 (filter free)
Vband4 band4 0 @band4@
Vband3 band3 0 @band3@
Vband2 band2 0 @band2@
Vband1 band1 0 @band1@
Vband0 band0 0 @band0@
Vtrim4 trim4 0 @trim4@
Vtrim3 trim3 0 @trim3@
Vtrim2 trim2 0 @trim2@
Vtrim1 trim1 0 @trim1@
Vtrim0 trim0 0 @trim0@
Vn4 n4 0 @n4@
Vn3 n3 0 @n3@
Vn2 n2 0 @n2@
Vn1 n1 0 @n1@
Vn0 n0 0 @n0@
Vhold hold 0 0
Vvs2 vsel2 0 0
Vvs1 vsel1 0 0
Vvs0 vsel0 0 0
* divider reset released and FLL enabled together, before the first
* reference edge (the PFD's flip-flops held reset until then); in a run
* from the pre-run's state both are already released
Vrst div_rst 0 @rst@
Vfll fll_en 0 @fll@

X1 ref en band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0
+ hold vsel2 vsel1 vsel0 fll_en div_rst clk_out div_clk fll_active ring_div16 vdd 0 romsa_pll
* the user's load on the output clock
Cload clk_out 0 {30f*cap_scale}

* TSPC nodes float in one clock phase: a 1 GOhm shunt a node (0.7 nA)
* gives the operating point a solution and is far slower than a clock
.option rshunt=1e9

* the start.  Pre-run: in lock, the filter preset to the tuned control (C1
* charged, no current in R), the held sample at zero (gm balanced), the ring
* kicked into its mode (ph0 +, ph1 +, ph2 -, ph3 -).  Runs after it: every
* node of the pre-run's state.
@state@

@saves@
.tran @step@ @tstop@ 0 @step@
.control
set filetype=binary
run
write @raw@
echo romsa_run_finished
.endc
.end
