* ---------------------------------------------------------------------------
* rf_high.inc  50 ohm source and high-range L-match
* ---------------------------------------------------------------------------
* Series inductor from the source, with the array's C_in as the shunt
* element. The extracted array at 0 dBm, tt, one stage, shows
* R_in = 1.26 kohm and C_in = 0.622 pF, whose series equivalent is 61 ohm.
* A shunt capacitor of 0.14 pF would bring it to 50 ohm less the
* inductor's loss (L = 40 nH), but a sweep at tt found 0.1 pF with 43 nH no
* better than no capacitor with 46 nH (29.5% and 29.7%), so the inductor
* alone resonates C_in. Its Q = 30 loss is its series resistance.
*   G = 1/R_in,  B = sqrt(G/(50 - r) - G^2),  X_L = B / (G^2 + B^2),  r = X_L/30
Vrfsrc  rfsrc  0      sin(0 {20*sqrt(1e-3*pwr(10, rf_dbm/10))} 900meg)
Rrfsrc  rfsrc  rfa    50
Lmatch  rfa    rfl    46n
Rmatch  rfl    rf     8.670
