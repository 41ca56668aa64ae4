tcam_store hold butterfly of latch 1
.csparam vdd={vdd}

* SUPPLY AND HOLD BIAS
vsupply vdd 0 {vdd}
vwl wl 0 0
vbit bit 0 {vdd}

* O1 FORCED, O1B READ
xforward wl bit bit bit bit o1_forced o1b_read forward_o2 forward_o2b vdd 0 tcam_store
vforward o1_forced 0 0

* O1B FORCED, O1 READ
xreverse wl bit bit bit bit o1_read o1b_forced reverse_o2 reverse_o2b vdd 0 tcam_store
vreverse o1b_forced 0 0

.control
option num_threads=1
* The sweep end is copied before the first run, because each dc plot then holds a node vector named vdd.
let stop = vdd
dc vforward 0 $&stop 1m
dc vreverse 0 $&stop 1m
set wr_vecnames
wrdata butterfly.txt dc1.v(o1b_read) dc2.v(o1_read) dc1.v(vdd)
rusage everything
.endc
.end
