tcam_32x8 search, four searches from stored contents preloaded with .ic
.csparam vdd={vdd}

* SUPPLY, ENABLE AND CLOCK: rising edges at 1, 3, 5 and 7 ns, 50 ps slews
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)

* ARRAY, INPUTS, STORED CONTENTS AND PROBES (written by didcam compile)
.include $ROOT/build/tcam_32x8/search.inc

.control
option num_threads=1
* KLU took a 16x16 run at ff_hot from 1327 s to 103 s, with every probe within 10 nV of the default solver.
option klu
* The print step caps ngspice's internal step, so 20 ps keeps the run short without moving the edges.
tran 20p 9n
set wr_vecnames
set wr_singlescale
wrdata search.txt all
rusage everything
.endc
.end
