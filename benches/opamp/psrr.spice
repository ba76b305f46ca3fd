* op-amp supply and common-mode rejection at 1 MHz

* supply and bias
VSUPPLY vdd 0 DC {vdd} AC 0
IBIAS vdd ibias 20u

* the follower's loop is closed at DC through LLOOP and opened at AC, where
* CLOOP ties INN to a source of its own; VIN drives INP and VDRIVE drives INN
VIN inp 0 DC 0.9 AC 0
XDUT vdd 0 inp inn out ibias opamp
LLOOP out inn 1e9
CLOOP inn drive 1e3
VDRIVE drive 0 DC 0 AC 0

* load; at 1 MHz its exact size does not matter
VTOP top 0 0.9
XLOAD out out out out out out out top 0 cdac6
CTOPUP out 0 0.35p

.control
set num_threads=1

* differential gain, from INN alone
alter vdrive acmag = 1
ac lin 1 1meg 1meg
let differential = mag(v(out))
set differential_run = $curplot

* supply gain
alter vdrive acmag = 0
alter vsupply acmag = 1
ac lin 1 1meg 1meg
let supply = mag(v(out))
set supply_run = $curplot

* common-mode gain, both inputs together
alter vsupply acmag = 0
alter vin acmag = 1
alter vdrive acmag = 1
ac lin 1 1meg 1meg
let common = mag(v(out))

let psrr_1mhz_db = db({$differential_run}.differential/{$supply_run}.supply)
let cmrr_1mhz_db = db({$differential_run}.differential/common)
print psrr_1mhz_db
print cmrr_1mhz_db
.endc
.end
