* pmos_mirror operating point
XDUT IREF OUT VDD pmos_mirror
VDD VDD 0 1.8

* reference current out of MA's drain to ground
IREF IREF 0 10u

* output held at mid-supply
VOUT OUT 0 0.9
