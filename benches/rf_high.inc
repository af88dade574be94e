* ---------------------------------------------------------------------------
* rf_high.inc  50 ohm source and high-range L-match
* ---------------------------------------------------------------------------
* Shunt inductor at the pin, series capacitor from the source. The values
* match 50 ohm to R_in = 1.2 kohm in parallel with C_in = 0.47 pF plus the
* inductor's own loss (Q = 30), near what the pce bench printed for one
* stage at 0 dBm, tt. The same equations as the low-range match apply.
Vrfsrc  rfsrc  0      sin(0 {20*sqrt(1e-3*pwr(10, rf_dbm/10))} 900meg)
Rrfsrc  rfsrc  rfa    50
Cmatch  rfa    rf     0.8417p
Lmatch  rf     rfl    24.69n
Rmatch  rfl    0      4.654
