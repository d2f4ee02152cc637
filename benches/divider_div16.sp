* romsa divider bench: ring_div16 on a dummy tap's cml2cmos, started by en
* benches/divider.py fills the @ fields, runs the deck and judges the
* waveform that the deck writes.
.include @header@
.include @netlist@
.option method=trap rshunt=1e9
.param fclk=@fclk@ swing=@swing@ amp=@amp@ band=@band@ ten=@ten@ tstop=@tstop@ tstep=@tstep@
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam ten={ten}

* supplies: ring_div16, its cml2cmos, the bench's en driver
Vd vddd 0 {vdd}
Vc vddc 0 {vdd}
Vx vddx 0 {vdd}

* clock: a ring phase as a CML source behind the delay cell's 300 ohm load
* into the ring node's capacitance (see divider.sp)
Vgp gp 0 sin({vdd-swing/2} {amp/2} {fclk})
Vgn gn 0 sin({vdd-swing/2} {-amp/2} {fclk})
Rlp gp inp {300*res_scale}
Rln gn inn {300*res_scale}
Cnp inp 0 {(47f+6f*band)*cap_scale+20f}
Cnn inn 0 {(47f+6f*band)*cap_scale+20f}
Xtap inp inn clk vddc 0 cml2cmos

* en from the logic: a PWL edge through two inverters (2/2 then 4/4 fins),
* released while the clock runs, at no set phase of it
Ven ens 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Ne1p enb ens vddx vddx pmos_lvt l=20n nfin=2
Ne1n enb ens 0 0 nmos_lvt l=20n nfin=2
Ne2p en enb vddx vddx pmos_lvt l=20n nfin=4
Ne2n en enb 0 0 nmos_lvt l=20n nfin=4
Cweb enb 0 {0.15f*wire_scale*cap_scale}
Cwen en 0 {0.15f*wire_scale*cap_scale}

Xd16 clk en out vddd 0 ring_div16
* out's load: the logic's clock input and its wire, gates only (estimate,
* so no cap_scale)
Col out 0 3f

.control
tran $&tstep $&tstop 0 $&tstep
meas tran id avg i(vd) from=$&ten to=$&tstop
wrdata div16_wave.txt v(clk) v(out) v(en)
echo "tend = $&tstop"
echo romsa_run_finished
.endc
.end
