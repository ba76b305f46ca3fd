* op-amp follower loop gain by Tian's double injection at OUT

* supply and bias
VSUPPLY vdd 0 {vdd}
IBIAS vdd ibias 20u

* follower, probe between the op-amp output and OUT
VIN inp 0 0.9
XDUT vdd 0 inp out drive ibias opamp
VPROBE out drive DC 0 AC 1
IPROBE 0 drive DC 0 AC 0

* load topped up to 2 pF
VTOP top 0 0.9
XLOAD out out out out out out out top 0 cdac6
CTOPUP out 0 0.35p

* a second array on a source of its own is measured at 1 MHz, so that the load
* can be set before the loop runs at the same corner
XSAMPLE sample sample sample sample sample sample sample top 0 cdac6
VSAMPLE sample 0 DC 0 AC 1

* On the extraction Newton fails at every operating point and gmin stepping
* finds it, so each goes straight to gmin stepping. That saves 40% of the
* iterations and left every figure at tt_27, fs_m40 and ss_125 with res and cap
* low as it was, to within 0.0001 MHz and 0.0001 degree.
.option noopiter

.control
set num_threads=1

* array capacitance and top-up
ac lin 1 1meg 1meg
let array_f = imag(-i(vsample))/(2*pi*1e6)
if array_f > 2e-12
  echo "Error: the cdac6 array alone is $&array_f F, above the 2 pF load"
  quit 1
end
if array_f <= 0
  echo "Error: the cdac6 array shows $&array_f F, not a capacitance"
  quit 1
end
let topup_f = 2e-12 - array_f
alter ctopup = topup_f
alter vsample acmag = 0

* voltage and current injection at each level. At 25 points a decade the GBW
* and phase margin of the extracted op-amp at tt_27, fs_m40 and ss_125 with res
* and cap low lay within 0.1% and 0.06 degrees of a sweep at 100 points a
* decade, in a quarter of the time.
foreach level 0.7 0.9 1.1
  alter vin dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 25 1 10g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 25 1 10g

  * the current from the op-amp output into OUT is -i(vprobe)
  let returned = {$voltage_run}.v(drive) - i(vprobe)
  let loop_gain = -returned/(1 + returned)

  * figures
  meas ac gain_db find vdb(loop_gain) at=1
  meas ac unity_hz when vdb(loop_gain)=0 fall=1
  let gbw_mhz = unity_hz/1e6
  print gbw_mhz

  * the phase is taken continuous from 1 Hz and shifted by whole turns so that
  * it starts between -270 and 90 degrees, so a loop that is positive at DC
  * shows no margin
  let loop_phase = cph(loop_gain)*180/pi
  let turns = floor((loop_phase[0] + 270)/360)
  meas ac unity_phase find loop_phase at=unity_hz
  let pm_deg = 180 + unity_phase - 360*turns
  print pm_deg
end
.endc
.end
