* ---------------------------------------------------------------------------
* rf_low.inc  50 ohm source and low-range L-match
* ---------------------------------------------------------------------------
* Series inductor from the source, with the array's C_in as the shunt
* element. The extracted array at -15 dBm, tt, four stages, shows
* R_in = 4.7 kohm and C_in = 0.754 pF, whose series equivalent (11.5 ohm)
* is already below 50 ohm, so no shunt capacitor is added and the inductor
* only resonates C_in. Its Q = 30 loss is its series resistance. About 48%
* of the available power then reaches R_in. The value was the best of a
* sweep from 37 nH to 56 nH at tt, where the resonance below gives 41.4 nH.
*   R_s = R_in / (1 + (w R_in C_in)^2),  X_L = w R_in^2 C_in / (1 + (w R_in C_in)^2)
Vrfsrc  rfsrc  0      sin(0 {20*sqrt(1e-3*pwr(10, rf_dbm/10))} 900meg)
Rrfsrc  rfsrc  rfa    50
Lmatch  rfa    rfl    41n
Rmatch  rfl    rf     7.728
