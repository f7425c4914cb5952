history: residue, injection and memory of the macro for the model
* ----------------------------------------------------------------------
* history.sp   block run of the model's charge terms
* ----------------------------------------------------------------------
* The settle bench's drive at reltol 1e-5, stopped once the reverse
* mode's last sensor window after C_O has closed. The time step is held
* to 2 ns, which keeps the model's figures within 0.02 % of a reltol
* 1e-6 run at 2 fF at every corner; a 1 ns step costs a quarter more time
* and missed that run by 0.05 % at tt.
*
* The sensor windows before each C_O coupling sit at V_R and the last
* ones after it one C_O packet away, which gives the residue and its
* slope against VL. The C_O coupling's other VP edge lands while S3
* holds NF, and the charge that the OTA returns for it gives C_O as the
* netlist presents it.

.param cx = 0

.include $ROOT/cells/dacite.sp

.options reltol=1e-5 vntol=1e-7

.include $ROOT/benches/settle_drive.sp

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.csparam c_int = {20*sw_cap_mim_ca*(6.92+sw_cap_mim_dw*1e6)*(6.92+sw_cap_mim_dw*1e6)}
.csparam c_x_value = {cx}

.save v(x1.vl) v(nf) v(x1.vcm) v(x1.odrv) v(xdrv) i(vam)
.save v(s1) v(s2) v(s3) v(s4) v(step) v(rev)

.control
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 0.1n 10.95u 0 2n
let vl      = v(x1.vl)
let vcm     = v(x1.vcm)
let odrv    = v(x1.odrv)
let xdrv_v  = v(xdrv)
let s1_v    = v(s1)
let s2_v    = v(s2)
let s3_v    = v(s3)
let s4_v    = v(s4)
let step_v  = v(step)
let q_out   = integ(i(vam))
let c_int_v = vl*0 + c_int
let c_x     = vl*0 + c_x_value
wrdata history.dat vl nf vcm s1 s2 s3 s4 step rev c_int_v c_x
+      odrv xdrv_v s1_v s2_v s3_v s4_v step_v q_out
.endc

.end
