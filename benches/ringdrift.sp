* ringdrift -- the ring after band changes, each bit driven through a real edge
* The ring and its bias run from vdd, one buffer a phase from vddl.  The
* control is held at Vc = 0 at the gm's common mode; the band bits step
* (20 ps ramps through 1 kOhm) at the times the bench fills in.
.include @HEADER@
.include @NETLIST@
.include @RING@

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}
Vcp vcp 0 @VCM@
Vcn vcn 0 @VCM@

* band bits: a CMOS driver's edge and output resistance
Vb4 bs4 0 PWL(@B4@)
Vb3 bs3 0 PWL(@B3@)
Vb2 bs2 0 PWL(@B2@)
Vb1 bs1 0 PWL(@B1@)
Vb0 bs0 0 PWL(@B0@)
Rb4 bs4 band4 1k
Rb3 bs3 band3 1k
Rb2 bs2 band2 1k
Rb1 bs1 band1 1k
Rb0 bs0 band0 1k

Xsb en itail vdd 0 swing_bias
Xr vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ vdd 0 ring

* phase buffers, as in the macro
Xb0 ph0p ph0n clk_out vddl 0 cml2cmos
Cout clk_out 0 30f
Xb1 ph1p ph1n dum1 vddl 0 cml2cmos
Xb2 ph2n ph2p dclk vddl 0 cml2cmos
Xb3 ph3p ph3n dum3 vddl 0 cml2cmos

* kicked start: a snapshot of the ring mode (ph0 +, ph1 +, ph2 -, ph3 -)
.ic v(ph0p)={vdd} v(ph0n)={vdd-0.25} v(ph1p)={vdd} v(ph1n)={vdd-0.25}
.ic v(ph2p)={vdd-0.25} v(ph2n)={vdd} v(ph3p)={vdd-0.25} v(ph3n)={vdd}
.options method=trap
.save v(ph0p) v(ph0n)
.control
tran @STEP@ @TSTOP@ 0 @STEP@
set filetype=binary
write @RAW@ v(ph0p) v(ph0n)
echo romsa_run_finished
.endc
.end
