dacite-ratio power-down after activity in the picofarad mode
* ----------------------------------------------------------------------
* wake_pf.sp   powered-down current with PF high before power-down
* ----------------------------------------------------------------------
* As wake.sp, with the picofarad controller and PF held high, so the
* buffer is on until PD_N falls in the middle of the first search cycle.
* The sensor is a pressure sensor at rest.

.param cx      = 7.2p
.param d_set   = 2
.param t_start = 12u
.param t_sleep = 16u
.param t_stop  = 28u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness_pf.sp

.save v(vdda) i(vdda) v(x1.xbias.ns) v(x1.vcm) v(x1.vl) v(ready) v(pd_n) v(start)

.tran 2n {t_stop} 0 20n

.control
run
let bias    = v(x1.xbias.ns)
let vcm     = v(x1.vcm)
let vl      = v(x1.vl)
let ready_v = v(ready)
let pd_n_v  = v(pd_n)
let start_v = v(start)
let i_vdda  = i(vdda)
linearize bias vcm vl ready_v pd_n_v start_v i_vdda
set wr_singlescale
set wr_vecnames
wrdata wake.dat bias vcm vl ready_v pd_n_v start_v i_vdda
.endc

.end
