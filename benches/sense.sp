BAYREX sensitivity, low range, six stages, -17 dBm
* ---------------------------------------------------------------------------
* sense.sp  current into V_RF held at 1.0 V
* ---------------------------------------------------------------------------
.param rf_dbm = -17
.include $ROOT/benches/sense.inc
.end
