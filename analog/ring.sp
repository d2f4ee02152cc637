* ring -- four non-inverting delay cells closed by ph3 crossed into cell 0; ph(k+1) lags ph(k) by T/8
.subckt ring vcp vcn band4 band3 band2 band1 band0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd vss
Xd0 ph3n ph3p ph0p ph0n vcp vcn band4 band3 band2 band1 band0 itail vdd vss delay_cell
Xd1 ph0p ph0n ph1p ph1n vcp vcn band4 band3 band2 band1 band0 itail vdd vss delay_cell
Xd2 ph1p ph1n ph2p ph2n vcp vcn band4 band3 band2 band1 band0 itail vdd vss delay_cell
Xd3 ph2p ph2n ph3p ph3n vcp vcn band4 band3 band2 band1 band0 itail vdd vss delay_cell
.ends ring
