settle: integrator settling, memory and residue of the macro
* ----------------------------------------------------------------------
* settle.sp   integrator settling, memory and residue
* ----------------------------------------------------------------------
* The macro runs from an operating point with the integrator reset, and
* is driven without the controller. Each mode runs three couplings of the
* sensor branch, one C_O coupling, five more sensor couplings and one C_O
* coupling whose window is held open for another cycle. C_X is removed
* (cx = 0), so every sensor coupling integrates only the residue, and the
* windows after the C_O coupling show its memory alone.
*
*   cycle    0 to 10 (REV low)         11 to 23 (REV high)
*   0 to 2   S1, rising                11     integrator reset
*   3        S2, falling               12-14  S1, falling
*   4 to 8   S1, rising                15     S2, rising
*   9  10    S2, falling, held open    16-20  S1, falling
*                                      21 22  S2, rising, held open
*                                      23     integrator reset
*
* The whole run is made twice, at reltol 1e-6 (the .options below, which
* come after and override the [spice] options of signoff) and at 1e-7.

.param cx = 0

.include $ROOT/cells/dacite.sp

.options reltol=1e-6 vntol=1e-8

.include $ROOT/benches/settle_drive.sp

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* C_INT is 20 units of cap_mim_m3_1 at 6.92 um, from the kit's own area
* and edge terms at this corner.

.csparam c_int = {20*sw_cap_mim_ca*(6.92+sw_cap_mim_dw*1e6)*(6.92+sw_cap_mim_dw*1e6)}
.csparam c_x_value = {cx}

.save v(x1.vl) v(nf) v(x1.vcm) v(s1) v(s2) v(s3) v(s4) v(step) v(rev)

.control
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 0.1n 12.5u 0 1n
let vl = v(x1.vl)
let vcm = v(x1.vcm)
let c_int_v = vl*0 + c_int
let c_x = vl*0 + c_x_value
wrdata settle_coarse.dat vl nf vcm s1 s2 s3 s4 step rev c_int_v c_x

option reltol=1e-7 vntol=1e-9
tran 0.1n 12.5u 0 1n
let vl = v(x1.vl)
let vcm = v(x1.vcm)
let c_int_v = vl*0 + c_int
let c_x = vl*0 + c_x_value
wrdata settle_fine.dat vl nf vcm s1 s2 s3 s4 step rev c_int_v c_x
.endc

.end
