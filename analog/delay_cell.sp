* delay_cell -- interpolating CML delay cell of the ring, binary capacitor bands.
.subckt delay_cell inp inn outp outn vcp vcn band4 band3 band2 band1 band0 itail vdd vss
* loads: 300 ohm x 0.84 mA (swing_bias sets I = 0.36 vdd / RL) = 0.25 V
RLp vdd outp {300*res_scale}
RLn vdd outn {300*res_scale}
* fast pair: slvt, 160 fins: ~1.3 uA/fin at Vc = 0, near weak inversion, for
* gm/I ~ 20 (small-signal gain ~2.4 a stage at I*R = 0.25 V); common source
* ~0.41 V, so the tails keep their headroom; gate ~7 fF
Nfp outn inp  sf vss nmos_slvt l=20n nfin=160
Nfn outp inn  sf vss nmos_slvt l=20n nfin=160
* slow pair: same devices, gates from the delayed copy
Nsp outn gps  ss vss nmos_slvt l=20n nfin=160
Nsn outp gns  ss vss nmos_slvt l=20n nfin=160
* slow-path delay: Rg into the slow pair's gate (~7 fF) plus band-switched
* caps (below): tau_g = 400 x ~7 fF = 3 ps at code 0, 400 x ~27 fF = 11 ps
* at code 31, ~0.13 of the load's R*C; with the weights held in 0.18..0.82
* this gives about +-8 % of f over Vc = +-0.3 V (1.36 GHz/V at 4 GHz, tt).
Rgp inp gps {400*res_scale}
Rgn inn gns {400*res_scale}
* tails: slvt 64 fins, x8 their diodes (Ndf/Nds, 8 fins); 0.03..0.51 mA each;
* slvt keeps the diodes' Vds (= Vgs ~0.3 V) near the tails' Vds
Ntf sf bf vss vss nmos_slvt l=20n nfin=64
Nts ss bs vss vss nmos_slvt l=20n nfin=64
Ndf bf bf vss vss nmos_slvt l=20n nfin=8
Nds bs bs vss vss nmos_slvt l=20n nfin=8
* PMOS mirrors 1:1 from the steering drains: ~30 uA each at Vc = 0; 24 fins
* keep |Vgs| low so the diode's Vsd stays near the output's (vdd - V(bf))
Npda pa pa vdd vdd pmos_lvt l=20n nfin=24
Npdb pb pb vdd vdd pmos_lvt l=20n nfin=24
Npma bf pa vdd vdd pmos_lvt l=20n nfin=24
Npmb bs pb vdd vdd pmos_lvt l=20n nfin=24
* steering pair: slvt 96 fins, deep weak inversion at ~30 uA: sa/sb sit ~45 mV higher, so the
* split tails' Vds follows the control's common mode less (note ring-cm-sensitivity)
Nsa pa vcp sa vss nmos_slvt l=20n nfin=96
Nsb pb vcn sb vss nmos_slvt l=20n nfin=96
* degeneration: I(Nta) x Rdeg ~ 30 uA x 6 k = 0.18 V: steering spread over
* Vc = +-0.3 V without pushing the low side's split tail far into triode
Rdeg sa sb {6k*res_scale}
* split tails: mirror of swing_bias (same device, same fins as its Nrt)
Nta sa itail vss vss nmos_lvt l=20n nfin=8
Ntb sb itail vss vss nmos_lvt l=20n nfin=8
* floors: a fixed share (~18 %) in each tail, so the weights stay within
* 0.18..0.82 where f rises with the fast weight
Nflf sf itail vss vss nmos_lvt l=20n nfin=32
Nfls ss itail vss vss nmos_lvt l=20n nfin=32
* fixed load: with the pairs, the next cell and the wire ~67 fF a node at
* code 0 (band 0: 7.4..8.7 GHz at tt; >= 4.5 GHz needs margin at ss x1.38)
Cfp outp vss {47f*cap_scale}
Cfn outn vss {47f*cap_scale}
* output bands: unit 6 fF (code 31 adds 186 fF: band 31 1.96..2.28 GHz at
* tt, <= 3.5 GHz with margin at ff x0.68), each cap in series with an lvt
* switch of one fin a fF (Ron*C ~ 7 ps); band4 is 16 units.
Cp0 outp xp0 {6f*cap_scale}
Cp1 outp xp1 {12f*cap_scale}
Cp2 outp xp2 {24f*cap_scale}
Cp3 outp xp3 {48f*cap_scale}
Cp4 outp xp4 {96f*cap_scale}
Cn0 outn xn0 {6f*cap_scale}
Cn1 outn xn1 {12f*cap_scale}
Cn2 outn xn2 {24f*cap_scale}
Cn3 outn xn3 {48f*cap_scale}
Cn4 outn xn4 {96f*cap_scale}
Nbp0 xp0 band0 vss vss nmos_lvt l=20n nfin=6
Nbp1 xp1 band1 vss vss nmos_lvt l=20n nfin=12
Nbp2 xp2 band2 vss vss nmos_lvt l=20n nfin=24
Nbp3 xp3 band3 vss vss nmos_lvt l=20n nfin=48
Nbp4 xp4 band4 vss vss nmos_lvt l=20n nfin=96
Nbn0 xn0 band0 vss vss nmos_lvt l=20n nfin=6
Nbn1 xn1 band1 vss vss nmos_lvt l=20n nfin=12
Nbn2 xn2 band2 vss vss nmos_lvt l=20n nfin=24
Nbn3 xn3 band3 vss vss nmos_lvt l=20n nfin=48
Nbn4 xn4 band4 vss vss nmos_lvt l=20n nfin=96
* slow-gate bands: the same code scales the slow path's RC with the load's,
* unit 0.65 fF (x code 31 = 20 fF, ~3x the gate, as the load grows ~3.8x),
* switches 2 fins per unit
Cgp0 gps yp0 {0.65f*cap_scale}
Cgp1 gps yp1 {1.3f*cap_scale}
Cgp2 gps yp2 {2.6f*cap_scale}
Cgp3 gps yp3 {5.2f*cap_scale}
Cgp4 gps yp4 {10.4f*cap_scale}
Cgn0 gns yn0 {0.65f*cap_scale}
Cgn1 gns yn1 {1.3f*cap_scale}
Cgn2 gns yn2 {2.6f*cap_scale}
Cgn3 gns yn3 {5.2f*cap_scale}
Cgn4 gns yn4 {10.4f*cap_scale}
Ngp0 yp0 band0 vss vss nmos_lvt l=20n nfin=2
Ngp1 yp1 band1 vss vss nmos_lvt l=20n nfin=4
Ngp2 yp2 band2 vss vss nmos_lvt l=20n nfin=8
Ngp3 yp3 band3 vss vss nmos_lvt l=20n nfin=16
Ngp4 yp4 band4 vss vss nmos_lvt l=20n nfin=32
Ngn0 yn0 band0 vss vss nmos_lvt l=20n nfin=2
Ngn1 yn1 band1 vss vss nmos_lvt l=20n nfin=4
Ngn2 yn2 band2 vss vss nmos_lvt l=20n nfin=8
Ngn3 yn3 band3 vss vss nmos_lvt l=20n nfin=16
Ngn4 yn4 band4 vss vss nmos_lvt l=20n nfin=32
* plate keepers: an off plate rests at vdd, so it never swings below vss
* and its switch never conducts backwards; 200 k stays >= 150 k at ff
* (x0.8) and loads the node with < 0.2 % of its 300 ohm
Rkxp0 xp0 vdd {200k*res_scale}
Rkxp1 xp1 vdd {200k*res_scale}
Rkxp2 xp2 vdd {200k*res_scale}
Rkxp3 xp3 vdd {200k*res_scale}
Rkxp4 xp4 vdd {200k*res_scale}
Rkxn0 xn0 vdd {200k*res_scale}
Rkxn1 xn1 vdd {200k*res_scale}
Rkxn2 xn2 vdd {200k*res_scale}
Rkxn3 xn3 vdd {200k*res_scale}
Rkxn4 xn4 vdd {200k*res_scale}
Rkyp0 yp0 vdd {200k*res_scale}
Rkyp1 yp1 vdd {200k*res_scale}
Rkyp2 yp2 vdd {200k*res_scale}
Rkyp3 yp3 vdd {200k*res_scale}
Rkyp4 yp4 vdd {200k*res_scale}
Rkyn0 yn0 vdd {200k*res_scale}
Rkyn1 yn1 vdd {200k*res_scale}
Rkyn2 yn2 vdd {200k*res_scale}
Rkyn3 yn3 vdd {200k*res_scale}
Rkyn4 yn4 vdd {200k*res_scale}
* wire loads on every net the cell drives
Cwop outp vss {0.15f*wire_scale*cap_scale}
Cwon outn vss {0.15f*wire_scale*cap_scale}
Cwgp gps vss {0.15f*wire_scale*cap_scale}
Cwgn gns vss {0.15f*wire_scale*cap_scale}
Cwsf sf vss {0.15f*wire_scale*cap_scale}
Cwss ss vss {0.15f*wire_scale*cap_scale}
Cwbf bf vss {0.15f*wire_scale*cap_scale}
Cwbs bs vss {0.15f*wire_scale*cap_scale}
Cwpa pa vss {0.15f*wire_scale*cap_scale}
Cwpb pb vss {0.15f*wire_scale*cap_scale}
Cwsa sa vss {0.15f*wire_scale*cap_scale}
Cwsb sb vss {0.15f*wire_scale*cap_scale}
Cwxp0 xp0 vss {0.15f*wire_scale*cap_scale}
Cwxp1 xp1 vss {0.15f*wire_scale*cap_scale}
Cwxp2 xp2 vss {0.15f*wire_scale*cap_scale}
Cwxp3 xp3 vss {0.15f*wire_scale*cap_scale}
Cwxp4 xp4 vss {0.15f*wire_scale*cap_scale}
Cwxn0 xn0 vss {0.15f*wire_scale*cap_scale}
Cwxn1 xn1 vss {0.15f*wire_scale*cap_scale}
Cwxn2 xn2 vss {0.15f*wire_scale*cap_scale}
Cwxn3 xn3 vss {0.15f*wire_scale*cap_scale}
Cwxn4 xn4 vss {0.15f*wire_scale*cap_scale}
Cwyp0 yp0 vss {0.15f*wire_scale*cap_scale}
Cwyp1 yp1 vss {0.15f*wire_scale*cap_scale}
Cwyp2 yp2 vss {0.15f*wire_scale*cap_scale}
Cwyp3 yp3 vss {0.15f*wire_scale*cap_scale}
Cwyp4 yp4 vss {0.15f*wire_scale*cap_scale}
Cwyn0 yn0 vss {0.15f*wire_scale*cap_scale}
Cwyn1 yn1 vss {0.15f*wire_scale*cap_scale}
Cwyn2 yn2 vss {0.15f*wire_scale*cap_scale}
Cwyn3 yn3 vss {0.15f*wire_scale*cap_scale}
Cwyn4 yn4 vss {0.15f*wire_scale*cap_scale}
.ends delay_cell
