# The filter's AC fit: test inputs

Inputs of tests/test_lf_fit.py, in the format of the AC run's file
(benches/model/lf_ac.sp: ngspice `wrdata` with vector names, columns
frequency, zr, zi; zr + j zi = v(vcp) - v(vcn) for 1 A in). Made once by
numpy from 1 / (s C2 + Gp + 1 / (R + 1 / (s C1))) at the run's 26 points,
10 kHz to 1 GHz, five a decade:

| file | what it holds |
|---|---|
| ref.txt | R 10 kOhm, C1 16 pF, C2 0.6 pF, Gp 0 |
| c1_half.txt | C1 8 pF, the rest as ref |
| swapped.txt | C1 0.6 pF, C2 16 pF |
| gp.txt | ref with Gp 0.5 uS (R Gp 0.005, inside the bound) |
| gp_big.txt | ref with Gp 2 uS (R Gp 0.02, past the 0.01 bound) |
| c2_series_r.txt | ref with 1 kOhm in series with C2 (not the model's network) |
| bad_low.txt, bad_high.txt | ref with its first, or its last, point 5 % off |
| few.txt | six points of ref (the fit needs ten) |
| missing_col.txt | ref without the zi column |
| truncated.txt | ref's first 13 rows and a 14th cut inside its second field |
| cut_rows.txt | ref's first 14 rows, whole |
| nonnumeric.txt | ref with a letter O for a zero in line 8 |
