* romsa divider bench: cml2cmos and divider, one divide ratio at one clock
* benches/divider.py fills the @ fields, runs one deck a case and judges the
* waveform that the deck writes.
.include @header@
.include @netlist@
.include @parent@
.option method=trap rshunt=1e9
.param fclk=@fclk@ swing=@swing@ amp=@amp@ band=@band@ trst=@trst@ tstop=@tstop@ tstep=@tstep@
.param n4=@n4@ n3=@n3@ n2=@n2@ n1=@n1@ n0=@n0@
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam trst={trst}

* supplies: the divider, its cml2cmos, the bench's reset driver
Vd vddd 0 {vdd}
Vc vddc 0 {vdd}
Vx vddx 0 {vdd}

* clock: a ring phase as a CML source, the open-circuit wave (vdd less the
* tail current times the load) behind the delay cell's 300 ohm load, into
* the ring node's capacitance; amp (the open-circuit swing) is the swing
* measured on the transistor ring at this corner times |1 + jwRC|, so the
* node swings as the ring's does, from vdd down
Vgp gp 0 sin({vdd-swing/2} {amp/2} {fclk})
Vgn gn 0 sin({vdd-swing/2} {-amp/2} {fclk})
Rlp gp inp {300*res_scale}
Rln gn inn {300*res_scale}
* node: the cell's 47 fF and 6 fF a band unit, plus ~20 fF of pairs, next
* cell and wire (estimate, ~67 fF at band 0)
Cnp inp 0 {(47f+6f*band)*cap_scale+20f}
Cnn inn 0 {(47f+6f*band)*cap_scale+20f}
Xdrv inp inn clk vddc 0 cml2cmos

* reset from the logic: a PWL edge through two inverters (2/2 then 4/4
* fins, a small standard-cell buffer) into the divider's reset input
Vrs rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+20p} 0)
Nr1p rstb rsts vddx vddx pmos_lvt l=20n nfin=2
Nr1n rstb rsts 0 0 nmos_lvt l=20n nfin=2
Nr2p rst rstb vddx vddx pmos_lvt l=20n nfin=4
Nr2n rst rstb 0 0 nmos_lvt l=20n nfin=4
Cwrb rstb 0 {0.15f*wire_scale*cap_scale}
Cwrs rst 0 {0.15f*wire_scale*cap_scale}

* divide ratio: static CMOS levels
V4 n4 0 {n4*vdd}
V3 n3 0 {n3*vdd}
V2 n2 0 {n2*vdd}
V1 n1 0 {n1*vdd}
V0 n0 0 {n0*vdd}

Xdiv clk n4 n3 n2 n1 n0 rst divclk vddd 0 divider
* div_clk load: the PFD's input and the band-search counter, gates only
* (estimate, so no cap_scale)
Cdl divclk 0 3f

.control
tran $&tstep $&tstop 0 $&tstep
meas tran id avg i(vd) from=$&trst to=$&tstop
meas tran ic avg i(vc) from=$&trst to=$&tstop
wrdata divider_wave.txt v(inp) v(inn) v(clk) v(divclk) v(rst)
echo "tend = $&tstop"
echo romsa_run_finished
.endc
.end
