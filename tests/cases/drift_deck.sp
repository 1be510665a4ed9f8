* drift test deck: sources that follow vdd here and in an included fixture
.include "$ROOT/tests/cases/drift_header.sp"
.include $ROOT/tests/cases/drift_fixture.sp
.param str0=1 pd=0
vdd vdd 0 {vdd}
vref ref_supply 0 dc { vdd }
vinp inp 0 dc 0.9 ac 0.5
.end
