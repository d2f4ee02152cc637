* Behavioural ring (loop bring-up only): a quadrature oscillator whose
* frequency follows the band code and the differential control, with the
* eight CML phases built from its two states.  Period grows 10 ps a band
* from 143 ps (band 0, 7 GHz); Kvco = 0.325/V of f (1.3 GHz/V at 4 GHz).
.subckt ring vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd vss
Bcode code vss V = 16*(v(band4)>0.35) + 8*(v(band3)>0.35) + 4*(v(band2)>0.35) + 2*(v(band1)>0.35) + (v(band0)>0.35)
Bw w vss V = 2*3.14159265*(1 + 0.325*0.3*tanh((v(vcp)-v(vcn))/0.3)) / (143e-12 + 10e-12*v(code))
Cx x vss 100p
Cy y vss 100p
Bx vss x I = 100p*(-v(w)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By vss y I = 100p*( v(w)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
.ic v(x)=1 v(y)=0
B0p ph0p vss V = v(vdd) - 0.125 + 0.125*tanh(3*(v(x)))
B0n ph0n vss V = v(vdd) - 0.125 - 0.125*tanh(3*(v(x)))
B1p ph1p vss V = v(vdd) - 0.125 + 0.125*tanh(3*(0.7071*v(x) + 0.7071*v(y)))
B1n ph1n vss V = v(vdd) - 0.125 - 0.125*tanh(3*(0.7071*v(x) + 0.7071*v(y)))
B2p ph2p vss V = v(vdd) - 0.125 + 0.125*tanh(3*(v(y)))
B2n ph2n vss V = v(vdd) - 0.125 - 0.125*tanh(3*(v(y)))
B3p ph3p vss V = v(vdd) - 0.125 + 0.125*tanh(3*(-0.7071*v(x) + 0.7071*v(y)))
B3n ph3n vss V = v(vdd) - 0.125 - 0.125*tanh(3*(-0.7071*v(x) + 0.7071*v(y)))
.ends
