* capacitance of the extracted cdac6 as the follower's load sees it

VTOP top 0 0.9
XSAMPLE sample sample sample sample sample sample sample top 0 cdac6
VSAMPLE sample 0 DC 0 AC 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let array_pf = imag(-i(vsample))/(2*pi*1e6)*1e12
print array_pf
.endc
.end
