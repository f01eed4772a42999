-40 dBm probe at 2.65 GHz under a 0 dBm blocker at 2.5 GHz, from the settled operating point
.param blocker_dbm=0
.include $ROOT/benches/blocker.inc
.end
