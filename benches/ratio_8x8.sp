tcam_row8_8x8 current ratio, ML held at VDD, one-bit mismatch in bit 0 against the all-match row
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* ROWS, SEARCH LINES AND STORED CONTENTS (written by didcam compile)
.include $ROOT/build/tcam_8x8/ratio.inc

.control
option num_threads=1
op
let i_row_on = -i(vml_on)
let i_row_leak = -i(vml_leak)
let i_leak = i_row_leak / bits
let i_on = i_row_on - (bits - 1) * i_leak
let current_ratio = (i_on + (bits - 1) * i_leak) / (bits * i_leak)
let i_on_ua = i_on * 1e6
let i_leak_na = i_leak * 1e9
print current_ratio i_on_ua i_leak_na
rusage everything
.endc
.end
