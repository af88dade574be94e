* ---------------------------------------------------------------------------
* rf_low.inc  50 ohm source and low-range L-match
* ---------------------------------------------------------------------------
* Shunt inductor at the pin, series capacitor from the source. The values
* match 50 ohm to R_in = 5.3 kohm in parallel with C_in = 0.55 pF plus the
* inductor's own loss (Q = 30), near what the pce bench printed for four
* stages at -15 dBm, tt. About half the available power reaches R_in,
* because the inductor's parallel loss is close to R_in.
*   B_L = w C_in + sqrt(G/50 - G^2),  G = 1/R_in + 1/(Q w L)
*   X_C = sqrt(G/50 - G^2) / (G/50)
Vrfsrc  rfsrc  0      sin(0 {20*sqrt(1e-3*pwr(10, rf_dbm/10))} 900meg)
Rrfsrc  rfsrc  rfa    50
Cmatch  rfa    rf     0.4947p
Lmatch  rf     rfl    30.21n
Rmatch  rfl    0      5.694
