* precharge devices on, each node held 0.2 V below VDD as it nears the end of reset
XDUT CLK LN LP XN XP VDD comparator_precharge
VDD VDD 0 1.8
VCLK CLK 0 0
VLP LP 0 1.6
VLN LN 0 1.6
VXP XP 0 1.6
VXN XN 0 1.6
