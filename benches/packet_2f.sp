dacite-ratio packet ratio at 2 fF with D = 2
* ----------------------------------------------------------------------
* packet_2f.sp   both modes at 2 fF, VL read after each coupling
* ----------------------------------------------------------------------

.param cx      = 2f
.param d_set   = 2
.param t_start = 4u
.param t_sleep = 1
.param t_stop  = 300u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/record.sp

.end
