* inverter and latch nfets, every node held at 0.8 V, each device in saturation
XDUT LN LP OUTN OUTP SN SP 0 comparator_logic_n
VLP LP 0 0.8
VLN LN 0 0.8
VSP SP 0 0.8
VSN SN 0 0.8
VOUTP OUTP 0 0.8
VOUTN OUTN 0 0.8
