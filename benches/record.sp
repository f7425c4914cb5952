* ----------------------------------------------------------------------
* record.sp   run to done and write the waveforms of a conversion
* ----------------------------------------------------------------------
* Included after harness.sp or harness_pf.sp. wave.dat holds the
* simulator's own time points, because linearize would pad the record
* with zeros from the stop at done to t_stop.

.save v(vdda) i(vdda) i(vam) v(x1.vl) v(x1.vcm) v(x1.odrv) v(xdrv) v(nf)
.save v(s1) v(s2) v(s3) v(s4) v(step) v(strb) v(rev) v(done) v(err)
.save v(nf9) v(nf8) v(nf7) v(nf6) v(nf5) v(nf4) v(nf3) v(nf2) v(nf1) v(nf0)
.save v(nr9) v(nr8) v(nr7) v(nr6) v(nr5) v(nr4) v(nr3) v(nr2) v(nr1) v(nr0)

.csparam c_x_value = {cx}
.csparam d_set_value = {d_set}

.tran 2n {t_stop} 0 20n

.control
stop when v(done) > 1.4
stop when v(err) > 1.4
run

* counts from the bridged bits
let half  = v(vdda)/2
let n_fwd = (v(nf9) gt half)*512 + (v(nf8) gt half)*256 + (v(nf7) gt half)*128
+         + (v(nf6) gt half)*64 + (v(nf5) gt half)*32 + (v(nf4) gt half)*16
+         + (v(nf3) gt half)*8 + (v(nf2) gt half)*4 + (v(nf1) gt half)*2
+         + (v(nf0) gt half)
let n_rev = (v(nr9) gt half)*512 + (v(nr8) gt half)*256 + (v(nr7) gt half)*128
+         + (v(nr6) gt half)*64 + (v(nr5) gt half)*32 + (v(nr4) gt half)*16
+         + (v(nr3) gt half)*8 + (v(nr2) gt half)*4 + (v(nr1) gt half)*2
+         + (v(nr0) gt half)

* waveforms
let vl     = v(x1.vl)
let vcm    = v(x1.vcm)
let odrv   = v(x1.odrv)
let xdrv_v = v(xdrv)
let s1_v   = v(s1)
let s2_v   = v(s2)
let s3_v   = v(s3)
let s4_v   = v(s4)
let step_v = v(step)
let rev_v  = v(rev)
let done_v = v(done)
let err_v  = v(err)
let q_out  = integ(i(vam))
let e_vdda = integ(-i(vdda)*v(vdda))
let c_x    = vl*0 + c_x_value
let d_set  = vl*0 + d_set_value
set wr_singlescale
set wr_vecnames
wrdata wave.dat vl vcm odrv xdrv_v s1_v s2_v s3_v s4_v step_v rev_v done_v
+      err_v n_fwd n_rev q_out e_vdda c_x d_set
.endc
