dacite-ratio picofarad packet at 2 pF with D = 2, M = 8
* ----------------------------------------------------------------------
* pf_packet_2p.sp   both picofarad modes at 2 pF, VL read after each coupling
* ----------------------------------------------------------------------

.param cx      = 2p
.param d_set   = 2
.param t_start = 4u
.param t_sleep = 1
.param t_stop  = 300u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness_pf.sp
.include $ROOT/benches/record.sp

.end
