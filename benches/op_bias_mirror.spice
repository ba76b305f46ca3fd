* bias_mirror at the op-amp operating point
XDUT IBIAS OUT TAIL 0 bias_mirror

* 20 uA reference into the diode
IREF 0 IBIAS 20u

* tail and second-stage drains
VTAIL TAIL 0 0.3
VOUT OUT 0 0.9
