* ----------------------------------------------------------------------
* loop_core.sp   macro, probe and analyses of the loop decks
* ----------------------------------------------------------------------
* Included by a deck that sets cx and drives pf_in.

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------

VDDA  vdda 0 {vdd}

VPDS  pd_s   0 {vdd}
VS1S  s1_s   0 0
VS2S  s2_s   0 0
VS3S  s3_s   0 {vdd}
VS4S  s4_s   0 0
VSTS  step_s 0 0
VSBS  strb_s 0 0
VRVS  rev_s  0 0
XBPD  pd_s   0 0 vdda vdda pd_n sky130_fd_sc_hd__buf_2
XBS1  s1_s   0 0 vdda vdda s1   sky130_fd_sc_hd__buf_2
XBS2  s2_s   0 0 vdda vdda s2   sky130_fd_sc_hd__buf_2
XBS3  s3_s   0 0 vdda vdda s3   sky130_fd_sc_hd__buf_2
XBS4  s4_s   0 0 vdda vdda s4   sky130_fd_sc_hd__buf_2
XBST  step_s 0 0 vdda vdda step sky130_fd_sc_hd__buf_2
XBSB  strb_s 0 0 vdda vdda strb sky130_fd_sc_hd__buf_2
XBRV  rev_s  0 0 vdda vdda rev  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Macro, probe and sensor
* ----------------------------------------------------------------------

X1    vdda 0 pd_n s1 s2 s3 s4 step strb rev pf_in 0 cmp xdrv nf out outs dacite
XLOAD cmp 0 0 vdda vdda cmp_buf sky130_fd_sc_hd__buf_2

VINJ  out  outs DC 0 AC 1
IINJ  0    outs DC 0 AC 0
RDC   outs nf   1g

CX    xdrv nf {cx}
CPAR  nf   0  1p

* ----------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------
* The sweeps start at 1 Hz, below the reset state's first pole with 20 pF
* at NF, so that the start-phase check holds there too.

.control
let pm = vector(2)
let fc = vector(2)
let k = 0
foreach state reset integrate
  if k = 1
    op
    let supply = v(vdda)
    alter vs3s dc = 0
    alter vs4s dc = $&supply
  end

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1 10g
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 10g
  set iplot = $curplot

  let tv = -{$vplot}.v(out)/{$vplot}.v(outs)
  let ti = -i(vinj)/(i(vinj) + 1)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)

  * negative feedback starts near 0 deg, not 180
  let phase_low = abs(loop_phase[0])
  if phase_low > 30
    echo "Error: loop gain of the $state state does not start near 0 deg"
    quit 1
  end

  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  let pm[k] = 180 + phase_cross
  let fc[k] = f_cross
  let k = k + 1
end

let pm_reset_deg = pm[0]
let pm_int_deg = pm[1]
let pm_deg = vecmin(pm)
let f_reset_mhz = fc[0]/1e6
let f_int_mhz = fc[1]/1e6
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "f_reset_mhz = $&f_reset_mhz"
echo "f_int_mhz = $&f_int_mhz"
echo "pm_deg = $&pm_deg"
.endc

