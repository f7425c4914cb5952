dacite-ratio conversion of 20 fF with D = 2
* ----------------------------------------------------------------------
* convert.sp   both modes at 20 fF, counts and active power
* ----------------------------------------------------------------------

.param cx      = 20f
.param d_set   = 2
.param t_start = 4u
.param t_sleep = 1
.param t_stop  = 60u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/record.sp

.end
