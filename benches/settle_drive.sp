* ----------------------------------------------------------------------
* settle_drive.sp   macro without controller, C_O among sensor couplings
* ----------------------------------------------------------------------
* Included by settle.sp and history.sp, after cells/dacite.sp.

* ----------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------
* Cycles are 500 ns from 0.5 us, with the timing of the controller:
* selection at 0 ns, VP high from 125 ns to 312.5 ns, a rising window from
* 62.5 ns to 250 ns with its strobe at 187.5 ns, and a falling window from
* 250 ns to 437.5 ns with its strobe at 375 ns.

VDDA  vdda   0 {vdd}
VPDS  pd_s   0 {vdd}

VS1   s1_s 0 pwl(0 0
+                500n 0 500.3n {vdd}
+                2000n {vdd} 2000.3n 0
+                2500n 0 2500.3n {vdd}
+                5000n {vdd} 5000.3n 0
+                6500n 0 6500.3n {vdd}
+                8000n {vdd} 8000.3n 0
+                8500n 0 8500.3n {vdd}
+                11000n {vdd} 11000.3n 0)

VS2   s2_s 0 pwl(0 0
+                2000n 0 2000.3n {vdd}
+                2500n {vdd} 2500.3n 0
+                5000n 0 5000.3n {vdd}
+                6000n {vdd} 6000.3n 0
+                8000n 0 8000.3n {vdd}
+                8500n {vdd} 8500.3n 0
+                11000n 0 11000.3n {vdd}
+                12000n {vdd} 12000.3n 0)

VS3   s3_s 0 pwl(0 {vdd}
+                562.5n {vdd} 562.8n 0 750n 0 750.3n {vdd}
+                1062.5n {vdd} 1062.8n 0 1250n 0 1250.3n {vdd}
+                1562.5n {vdd} 1562.8n 0 1750n 0 1750.3n {vdd}
+                2250n {vdd} 2250.3n 0 2437.5n 0 2437.8n {vdd}
+                2562.5n {vdd} 2562.8n 0 2750n 0 2750.3n {vdd}
+                3062.5n {vdd} 3062.8n 0 3250n 0 3250.3n {vdd}
+                3562.5n {vdd} 3562.8n 0 3750n 0 3750.3n {vdd}
+                4062.5n {vdd} 4062.8n 0 4250n 0 4250.3n {vdd}
+                4562.5n {vdd} 4562.8n 0 4750n 0 4750.3n {vdd}
+                5250n {vdd} 5250.3n 0
+                6000n 0 6000.3n {vdd}
+                6750n {vdd} 6750.3n 0 6937.5n 0 6937.8n {vdd}
+                7250n {vdd} 7250.3n 0 7437.5n 0 7437.8n {vdd}
+                7750n {vdd} 7750.3n 0 7937.5n 0 7937.8n {vdd}
+                8062.5n {vdd} 8062.8n 0 8250n 0 8250.3n {vdd}
+                8750n {vdd} 8750.3n 0 8937.5n 0 8937.8n {vdd}
+                9250n {vdd} 9250.3n 0 9437.5n 0 9437.8n {vdd}
+                9750n {vdd} 9750.3n 0 9937.5n 0 9937.8n {vdd}
+                10250n {vdd} 10250.3n 0 10437.5n 0 10437.8n {vdd}
+                10750n {vdd} 10750.3n 0 10937.5n 0 10937.8n {vdd}
+                11062.5n {vdd} 11062.8n 0
+                12000n 0 12000.3n {vdd})

VS4   s4_s 0 pwl(0 {vdd}
+                500n {vdd} 500.3n 0 562.5n 0 562.8n {vdd} 750n {vdd} 750.3n 0
+                1062.5n 0 1062.8n {vdd} 1250n {vdd} 1250.3n 0
+                1562.5n 0 1562.8n {vdd} 1750n {vdd} 1750.3n 0
+                2250n 0 2250.3n {vdd} 2437.5n {vdd} 2437.8n 0
+                2562.5n 0 2562.8n {vdd} 2750n {vdd} 2750.3n 0
+                3062.5n 0 3062.8n {vdd} 3250n {vdd} 3250.3n 0
+                3562.5n 0 3562.8n {vdd} 3750n {vdd} 3750.3n 0
+                4062.5n 0 4062.8n {vdd} 4250n {vdd} 4250.3n 0
+                4562.5n 0 4562.8n {vdd} 4750n {vdd} 4750.3n 0
+                5250n 0 5250.3n {vdd}
+                6500n {vdd} 6500.3n 0 6750n 0 6750.3n {vdd} 6937.5n {vdd} 6937.8n 0
+                7250n 0 7250.3n {vdd} 7437.5n {vdd} 7437.8n 0
+                7750n 0 7750.3n {vdd} 7937.5n {vdd} 7937.8n 0
+                8062.5n 0 8062.8n {vdd} 8250n {vdd} 8250.3n 0
+                8750n 0 8750.3n {vdd} 8937.5n {vdd} 8937.8n 0
+                9250n 0 9250.3n {vdd} 9437.5n {vdd} 9437.8n 0
+                9750n 0 9750.3n {vdd} 9937.5n {vdd} 9937.8n 0
+                10250n 0 10250.3n {vdd} 10437.5n {vdd} 10437.8n 0
+                10750n 0 10750.3n {vdd} 10937.5n {vdd} 10937.8n 0
+                11062.5n 0 11062.8n {vdd})

VSTEP step_s 0 pwl(0 0
+                  625n 0 625.3n {vdd} 812.5n {vdd} 812.8n 0
+                  1125n 0 1125.3n {vdd} 1312.5n {vdd} 1312.8n 0
+                  1625n 0 1625.3n {vdd} 1812.5n {vdd} 1812.8n 0
+                  2125n 0 2125.3n {vdd} 2312.5n {vdd} 2312.8n 0
+                  2625n 0 2625.3n {vdd} 2812.5n {vdd} 2812.8n 0
+                  3125n 0 3125.3n {vdd} 3312.5n {vdd} 3312.8n 0
+                  3625n 0 3625.3n {vdd} 3812.5n {vdd} 3812.8n 0
+                  4125n 0 4125.3n {vdd} 4312.5n {vdd} 4312.8n 0
+                  4625n 0 4625.3n {vdd} 4812.5n {vdd} 4812.8n 0
+                  5125n 0 5125.3n {vdd} 5312.5n {vdd} 5312.8n 0
+                  6625n 0 6625.3n {vdd} 6812.5n {vdd} 6812.8n 0
+                  7125n 0 7125.3n {vdd} 7312.5n {vdd} 7312.8n 0
+                  7625n 0 7625.3n {vdd} 7812.5n {vdd} 7812.8n 0
+                  8125n 0 8125.3n {vdd} 8312.5n {vdd} 8312.8n 0
+                  8625n 0 8625.3n {vdd} 8812.5n {vdd} 8812.8n 0
+                  9125n 0 9125.3n {vdd} 9312.5n {vdd} 9312.8n 0
+                  9625n 0 9625.3n {vdd} 9812.5n {vdd} 9812.8n 0
+                  10125n 0 10125.3n {vdd} 10312.5n {vdd} 10312.8n 0
+                  10625n 0 10625.3n {vdd} 10812.5n {vdd} 10812.8n 0
+                  11125n 0 11125.3n {vdd}
+                  12000n {vdd} 12000.3n 0)

VSTRB strb_s 0 pwl(0 0
+                  687.5n 0 687.8n {vdd} 750n {vdd} 750.3n 0
+                  1187.5n 0 1187.8n {vdd} 1250n {vdd} 1250.3n 0
+                  1687.5n 0 1687.8n {vdd} 1750n {vdd} 1750.3n 0
+                  2375n 0 2375.3n {vdd} 2437.5n {vdd} 2437.8n 0
+                  2687.5n 0 2687.8n {vdd} 2750n {vdd} 2750.3n 0
+                  3187.5n 0 3187.8n {vdd} 3250n {vdd} 3250.3n 0
+                  3687.5n 0 3687.8n {vdd} 3750n {vdd} 3750.3n 0
+                  4187.5n 0 4187.8n {vdd} 4250n {vdd} 4250.3n 0
+                  4687.5n 0 4687.8n {vdd} 4750n {vdd} 4750.3n 0
+                  5375n 0 5375.3n {vdd} 5437.5n {vdd} 5437.8n 0
+                  6875n 0 6875.3n {vdd} 6937.5n {vdd} 6937.8n 0
+                  7375n 0 7375.3n {vdd} 7437.5n {vdd} 7437.8n 0
+                  7875n 0 7875.3n {vdd} 7937.5n {vdd} 7937.8n 0
+                  8187.5n 0 8187.8n {vdd} 8250n {vdd} 8250.3n 0
+                  8875n 0 8875.3n {vdd} 8937.5n {vdd} 8937.8n 0
+                  9375n 0 9375.3n {vdd} 9437.5n {vdd} 9437.8n 0
+                  9875n 0 9875.3n {vdd} 9937.5n {vdd} 9937.8n 0
+                  10375n 0 10375.3n {vdd} 10437.5n {vdd} 10437.8n 0
+                  10875n 0 10875.3n {vdd} 10937.5n {vdd} 10937.8n 0
+                  11187.5n 0 11187.8n {vdd} 11250n {vdd} 11250.3n 0)

VREV  rev_s 0 pwl(0 0
+                 6000n 0 6000.3n {vdd})

* femtofarad mode
VPFS  pf_s  0 0
VAMS  amp_s 0 0

* ----------------------------------------------------------------------
* Macro and sensor
* ----------------------------------------------------------------------

.include $ROOT/benches/macro.sp

VAM   out outs 0

CX    xdrv nf {cx}
CPAR  nf   0  1p

