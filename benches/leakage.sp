tcam_16x16 standby leakage with EN low, against the kit's SRAM bit cell
.csparam vdd={vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* ARRAY IN STANDBY WITH THE SEARCH PLAN'S WORDS STORED (written by didcam compile)
* The latches are set with .ic and released by a short transient. Nodesets for an operating point do
* not hold here, because the operating point of the array ends in gmin stepping, which drops them and
* leaves every latch, the SRAM cell too, at its metastable point.
.include $ROOT/build/tcam_16x16/standby.inc

* SRAM BIT CELL: own supply, word lines low, bit lines precharged to VDD, NW at VDD and PW at 0
.include $ROOT/build/peer/sram_bitcell.spice
vsram sram_vdd 0 {vdd}
xsram sram_vdd sram_vdd sram_vdd sram_vdd 0 sram_vdd 0 0 sram_vdd 0 RM_IHPSG13_256x8_c3_1P_BITKIT_CELL
.ic v(xsram.nt)={vdd}

.control
option num_threads=1
option klu
* The first Newton run of the operating point fails at tt (singular matrix) and at ff_hot, so it is
* skipped for gmin stepping. Gear integration is used because trapezoidal integration rings by 0.04 %
* from point to point once the .ic nodes are released. The currents settle to 0.01 % within 0.3 ns.
option noopiter
option method=gear
tran 100p 2n
let last = length(time) - 1
let per_bit_pa = -1e12 * i(vsupply)[last] / 256
let sram_pa = -1e12 * i(vsram)[last]
let ratio_to_sram = per_bit_pa / sram_pa
print per_bit_pa
print sram_pa
print ratio_to_sram
rusage everything
.endc
.end
