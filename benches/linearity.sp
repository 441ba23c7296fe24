rdc linearity, R*f at 100k, 10M and 100M against 1M, at both thresholds

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_drive.inc"

.param dual_run=1
.include "$ROOT/benches/linearity_runs.inc"
.end
