rdc linearity of the drawn core, R*f at 100k, 10M and 100M against 1M, first threshold

.include "$ROOT/benches/channel_fixture.inc"
.include "$ROOT/benches/gsel_static.inc"

.param dual_run=0
.include "$ROOT/benches/linearity_runs.inc"
.end
