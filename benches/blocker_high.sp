-40 dBm probe at 2.65 GHz under a 20 dBm blocker at 2.5 GHz, from the settled operating point
.param blocker_dbm=20
.include $ROOT/benches/blocker.inc
.end
