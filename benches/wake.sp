dacite-ratio wake-up from power-down, and power-down after activity
* ----------------------------------------------------------------------
* wake.sp   PD_N release to ready, then powered-down current
* ----------------------------------------------------------------------
* The bias is read as the voltage across its degeneration resistor, which
* is proportional to its current. A conversion starts once the wake has
* been read, and the controller powers the macro down in the middle of it,
* so the powered-down current is read after real activity. The record runs
* 12 us past that power-down, many times the slowest string or hold time
* constant, so every filter has discharged.

.param cx      = 20f
.param d_set   = 2
.param t_start = 12u
.param t_sleep = 16u
.param t_stop  = 28u

.include $ROOT/cells/dacite.sp
.include $ROOT/benches/harness.sp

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
