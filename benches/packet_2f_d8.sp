dacite-ratio packet ratio at 2 fF with D = 8
* ----------------------------------------------------------------------
* packet_2f_d8.sp   both modes at 2 fF, eight C_O couplings a mode
* ----------------------------------------------------------------------
* Eight C_O couplings a mode let VL's dwell cover a C_O step several
* times. The cosim wrapper's counts saturate at 1023, above the 801 C_X
* couplings of a mode here.

.param cx      = 2f
.param d_set   = 8
.param t_start = 4u
.param t_sleep = 1
.param t_stop  = 1000u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/record.sp

.end
