dacite-ratio packet ratio at 10 fF with D = 2
* ----------------------------------------------------------------------
* packet.sp   both modes at 10 fF, VL read after each coupling
* ----------------------------------------------------------------------

.param cx      = 10f
.param d_set   = 2
.param t_start = 4u
.param t_sleep = 1
.param t_stop  = 90u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/record.sp

.end
