* ----------------------------------------------------------------------
* macro.sp   macro and its logic buffers for the block decks
* ----------------------------------------------------------------------
* A mismatch sample draws each device in the order of instantiation, so
* the block decks place the CMP buffer, the input buffers and the macro
* exactly as system.sp does, and every other device after them. The
* sample then holds the same chip as the packet deck. The including deck
* supplies vdda and drives pd_s, s1_s to s4_s, step_s, strb_s, rev_s,
* pf_s and amp_s.

XBCMP  cmp    0 0 vdda vdda cmp_buf sky130_fd_sc_hd__buf_2
XBPD   pd_s   0 0 vdda vdda pd_n    sky130_fd_sc_hd__buf_2
XBS1   s1_s   0 0 vdda vdda s1      sky130_fd_sc_hd__buf_2
XBS2   s2_s   0 0 vdda vdda s2      sky130_fd_sc_hd__buf_2
XBS3   s3_s   0 0 vdda vdda s3      sky130_fd_sc_hd__buf_2
XBS4   s4_s   0 0 vdda vdda s4      sky130_fd_sc_hd__buf_2
XBSTEP step_s 0 0 vdda vdda step    sky130_fd_sc_hd__buf_2
XBSTRB strb_s 0 0 vdda vdda strb    sky130_fd_sc_hd__buf_2
XBREV  rev_s  0 0 vdda vdda rev     sky130_fd_sc_hd__buf_2
XBPF   pf_s   0 0 vdda vdda pf      sky130_fd_sc_hd__buf_2
XBAMP  amp_s  0 0 vdda vdda amp     sky130_fd_sc_hd__buf_2

X1     vdda 0 pd_n s1 s2 s3 s4 step strb rev pf amp cmp xdrv nf out outs dacite
