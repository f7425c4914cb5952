* ----------------------------------------------------------------------
* system.sp   macro, logic buffers and sensor of the system decks
* ----------------------------------------------------------------------
* Included by harness.sp or harness_pf.sp, after the controller. The
* macro has its own supply (vdda) so that its power is read apart from the
* logic. A mismatch sample draws the devices in this order, which
* benches/macro.sp repeats.

* ----------------------------------------------------------------------
* Supplies and bench inputs
* ----------------------------------------------------------------------

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VCLK  clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 62.4n 125n)
VRST  rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
VPD   pd    0 pwl(0 {vdd} 500n {vdd} 500.1n 0 {t_sleep} 0 {t_sleep+0.1n} {vdd})
VST   start 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd} {t_start+250n} {vdd} {t_start+250.1n} 0)
VZERO lo    0 0

* d_set, one source a bit
VD0  d0  0 {vdd*(floor(d_set/1)-2*floor(d_set/2))}
VD1  d1  0 {vdd*(floor(d_set/2)-2*floor(d_set/4))}
VD2  d2  0 {vdd*(floor(d_set/4)-2*floor(d_set/8))}
VD3  d3  0 {vdd*(floor(d_set/8)-2*floor(d_set/16))}
VD4  d4  0 {vdd*(floor(d_set/16)-2*floor(d_set/32))}
VD5  d5  0 {vdd*(floor(d_set/32)-2*floor(d_set/64))}
VD6  d6  0 {vdd*(floor(d_set/64)-2*floor(d_set/128))}
VD7  d7  0 {vdd*(floor(d_set/128)-2*floor(d_set/256))}

* ----------------------------------------------------------------------
* Logic buffers
* ----------------------------------------------------------------------
* Logic outputs reach the macro through kit buffers on the logic supply,
* and CMP reaches the controller through one. The clock goes straight to
* the controller's bridge: it loads nothing analog, and a buffer on it
* only added solver time at every edge.

XBCMP cmp     0 0 vddd vddd cmp_buf sky130_fd_sc_hd__buf_2

XBPD   pd_n_l 0 0 vddd vddd pd_n sky130_fd_sc_hd__buf_2
XBS1   s1_l   0 0 vddd vddd s1   sky130_fd_sc_hd__buf_2
XBS2   s2_l   0 0 vddd vddd s2   sky130_fd_sc_hd__buf_2
XBS3   s3_l   0 0 vddd vddd s3   sky130_fd_sc_hd__buf_2
XBS4   s4_l   0 0 vddd vddd s4   sky130_fd_sc_hd__buf_2
XBSTEP step_l 0 0 vddd vddd step sky130_fd_sc_hd__buf_2
XBSTRB strb_l 0 0 vddd vddd strb sky130_fd_sc_hd__buf_2
XBREV  rev_l  0 0 vddd vddd rev  sky130_fd_sc_hd__buf_2
XBPF   pf_l   0 0 vddd vddd pf   sky130_fd_sc_hd__buf_2
XBAMP  amp_l  0 0 vddd vddd amp  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Macro and sensor
* ----------------------------------------------------------------------
* The top level joins OUT and OUTS; the 0 V source there reads the charge
* that the OTA returns through S3 on a coupling's held edge.

X1    vdda 0 pd_n s1 s2 s3 s4 step strb rev pf amp cmp xdrv nf out outs dacite
VAM   out outs 0

CX    xdrv nf {cx}
CPAR  nf   0  1p
