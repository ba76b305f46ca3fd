* op-amp follower input-referred noise at 1 MHz

* supply and bias; ideal sources add no noise
VSUPPLY vdd 0 {vdd}
IBIAS vdd ibias 20u

* follower at 0.9 V
VIN inp 0 DC 0.9 AC 1
XDUT vdd 0 inp out out ibias opamp

* load; at 1 MHz, far below the loop's crossover, its exact size does not matter
VTOP top 0 0.9
XLOAD out out out out out out out top 0 cdac6
CTOPUP out 0 0.35p

.control
set num_threads=1

* the output noise over the gain from VIN, at 1 MHz alone; ngspice's noise
* analysis refuses KLU, which the sign-off selects for every run
option sparse
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = inoise_spectrum*1e9
print vn_1mhz_nv
.endc
.end
