* drift test fixture: a code pin and a mode pin, with the header included a second time
.include "$ROOT/tests/cases/drift_header.sp"
VSTR0 str0_drv 0 {vdd*str0}
vpd pd_drv 0
+ {vdd * pd}
rpd pd_drv pd 1k
