* drift test deck: a source at half the supply, which a supply set between points would miss
.include $ROOT/tests/cases/drift_fixture.sp
.param str0=1 pd=0
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
.end
