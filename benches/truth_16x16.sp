tcam_16x16 truth table and write-search patterns, every stored value written through the data-line and word-line drivers
.csparam vdd={vdd}

* SUPPLY, ENABLE AND CLOCK: rising edges at 1, 3, 5 ns and on, 50 ps slews
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)

* ARRAY, INPUTS, STARTING CONTENTS AND PROBES (written by didcam compile)
.include $ROOT/build/tcam_16x16/truth.inc

.control
option num_threads=1
option klu
* The print step also caps ngspice's internal step, so it sets the run time.
tran 20p $&tstop
set wr_vecnames
set wr_singlescale
wrdata truth.txt all
rusage everything
.endc
.end
