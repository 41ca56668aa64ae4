tcam_8x8 wake-up, one search at the stated wake-up time after EN rises from settled standby
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* ARRAY, EN, CLK, KEY AND STORED CONTENTS (written by didcam compile)
.include $ROOT/build/tcam_8x8/wake.inc

.control
option num_threads=1
option klu
* The array is quiet while VREF settles, so the step may grow to 2 ns there; the edges of EN and
* CLK are breakpoints, and the search itself is stepped by the truncation error.
tran 20p $&tstop 0 2n
set wr_vecnames
set wr_singlescale
wrdata wake.txt all
rusage everything
.endc
.end
