dacite-ratio picofarad conversion of 7.2 pF with D = 2, M = 8
* ----------------------------------------------------------------------
* convert_pf.sp   both picofarad modes at 7.2 pF, counts and power
* ----------------------------------------------------------------------
* A pressure sensor at rest, with the buffer on through the whole
* conversion.

.param cx      = 7.2p
.param d_set   = 2
.param t_start = 4u
.param t_sleep = 1
.param t_stop  = 160u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness_pf.sp
.include $ROOT/benches/record.sp

.end
