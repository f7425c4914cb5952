loop_pf: integrator loop phase margin with 20 pF at NF
* ----------------------------------------------------------------------
* loop_pf.sp   loop phase margin in the picofarad mode
* ----------------------------------------------------------------------
* With 20 pF of sensor at NF the feedback factor falls from about 0.6 to
* 0.09, which moves the crossover down. PF is high, so the buffer holds
* XDRV.

.param cx = 20p

.include $ROOT/cells/dacite.sp

VPFIN pf_in 0 {vdd}

.include $ROOT/benches/loop_core.sp

.end
