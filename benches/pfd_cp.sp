* pfd_cp sweep deck: the FLL helper, pfd_dz driving cp, on transistors.
* Filled by benches/lib/deadzone.py (the pfd_cp bench and the loop bench
* use it).  Parameters, replaced before the run:
*   @HEADER@ @NETLIST@   corner header and the listed cells
*   @BIAS@               the pump's bias: the loop's own path (gm's pump-bias
*                        output into cp's ibias), or a source for the old cell
*   @BANDSRC@ @BANDPORTS@  band code sources and the pfd_dz band ports
*   @REF@ @DIV@          PWL points of the ref and div drive (0..vdd)
*   @EN@                 PWL points of the PFD's en
*   @IC@                 .ic line: the bias and pump nodes at their
*                        operating point, solved first (the transient starts
*                        with uic: at ff the PFD's own operating point does
*                        not converge)
*   @TSTOP@ @STEP@       transient end and largest step
*   @MEAS@               charge integrals, one a slot
*   @WR@                 waveform file of up and dn (coincidence count)
* ref and div enter through a two-inverter CMOS buffer each (2 fins, the
* size of a logic driver): real source impedance and real edges.
* vcp and vcn are held at vdd/2 by sources whose currents are the pump's.
.include @HEADER@
.include @NETLIST@
.options method=trap
Vdd vdd 0 {vdd}
Vp vcp 0 {vdd/2}
Vn vcn 0 {vdd/2}
@BIAS@
@BANDSRC@
Vrs rs 0 pwl(@REF@)
Vds ds 0 pwl(@DIV@)
Ven enp 0 pwl(@EN@)
Vec enc 0 {vdd}
* ref buffer
Nr1p rm rs vdd vdd pmos_lvt l=20n nfin=2
Nr1n rm rs 0 0 nmos_lvt l=20n nfin=2
Nr2p ref rm vdd vdd pmos_lvt l=20n nfin=2
Nr2n ref rm 0 0 nmos_lvt l=20n nfin=2
* div buffer
Nd1p dm ds vdd vdd pmos_lvt l=20n nfin=2
Nd1n dm ds 0 0 nmos_lvt l=20n nfin=2
Nd2p div dm vdd vdd pmos_lvt l=20n nfin=2
Nd2n div dm 0 0 nmos_lvt l=20n nfin=2
Cw1 rm 0 {0.15f*wire_scale*cap_scale}
Cw2 ref 0 {0.15f*wire_scale*cap_scale}
Cw3 dm 0 {0.15f*wire_scale*cap_scale}
Cw4 div 0 {0.15f*wire_scale*cap_scale}
Xpfd ref div enp @BANDPORTS@ up dn fll_active vdd 0 pfd_dz
Xcp up dn enc ibias vcp vcn vdd 0 cp
@IC@
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
@MEAS@
@WR@
echo romsa_run_finished
.endc
.end
