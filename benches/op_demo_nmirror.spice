* demo_nmirror with 20 uA into its diode and the output at 0.9 V
XDUT IREF OUT 0 demo_nmirror

IREF 0 IREF 20u
VOUT OUT 0 0.9
