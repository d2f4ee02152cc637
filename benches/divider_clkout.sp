* romsa divider bench: the clk_out buffer (cml2cmos) into 30 fF
* benches/divider.py fills the @ fields and judges the waveform that the deck
* writes; the ac analysis gives the buffer's input capacitance.
.include @header@
.include @netlist@
.option method=trap
.param fclk=@fclk@ swing=@swing@ amp=@amp@ band=@band@ tstop=@tstop@ tstep=@tstep@ tfrom=@tfrom@
.csparam fclk={fclk}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam tfrom={tfrom}

Vb vddb 0 {vdd}

* clock: a ring phase as a CML source behind the delay cell's 300 ohm load
* into the ring node's capacitance (see divider.sp); ac on the p side, then
* on the n side, the buffer's input current read by 0 V meters
Vgp gp 0 sin({vdd-swing/2} {amp/2} {fclk}) ac 1
Vgn gn 0 sin({vdd-swing/2} {-amp/2} {fclk}) ac 0
Rlp gp inp {300*res_scale}
Rln gn inn {300*res_scale}
Cnp inp 0 {(47f+6f*band)*cap_scale+20f}
Cnn inn 0 {(47f+6f*band)*cap_scale+20f}
Vmp inp bip 0
Vmn inn bin 0
Xbuf bip bin clkout vddb 0 cml2cmos
* the load the specification names (not a capacitor of the design)
Cout clkout 0 30f

.control
ac lin 1 $&fclk $&fclk
let cinp = imag(i(vmp)/v(inp))/(2*pi*fclk)
echo "cinp = $&cinp"
alter @vgp[acmag] = 0
alter @vgn[acmag] = 1
ac lin 1 $&fclk $&fclk
let cinn = imag(i(vmn)/v(inn))/(2*pi*fclk)
echo "cinn = $&cinn"
tran $&tstep $&tstop 0 $&tstep
meas tran ib avg i(vb) from=$&tfrom to=$&tstop
wrdata clkout_wave.txt v(inp) v(inn) v(clkout)
echo "tend = $&tstop"
echo romsa_run_finished
.endc
.end
