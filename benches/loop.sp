loop: integrator loop phase margin in reset and integrate
* ----------------------------------------------------------------------
* loop.sp   integrator loop phase margin, Tian probe
* ----------------------------------------------------------------------
* The probe sits between OUT and OUTS at the macro's top level, where the
* loop has its only break. Each state takes two AC runs, voltage injection
* and current injection, and T = (Tv*Ti - 1)/(Tv + Ti + 2).
*
* In the integrate state NF has no DC path, so RDC (1 Gohm, OUTS to NF)
* sets the operating point. With C_INT it adds a pole near 80 Hz, five
* decades below the crossover.

.param cx = 10f

.include $ROOT/cells/dacite.sp

VPFIN pf_in 0 0

.include $ROOT/benches/loop_core.sp

.end
