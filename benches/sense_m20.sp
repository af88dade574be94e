BAYREX sensitivity, low range, six stages, -20 dBm
* ---------------------------------------------------------------------------
* sense_m20.sp  current into V_RF held at 1.0 V, stretch level
* ---------------------------------------------------------------------------
.param rf_dbm = -20
.include $ROOT/benches/sense.inc
.end
