* inverter and latch pfets, every held node at mid-rail
XDUT LN LP NA NB OUTN OUTP SN SP VDD comparator_logic_p
VDD VDD 0 1.8
VLP LP 0 0.9
VLN LN 0 0.9
VSP SP 0 0.9
VSN SN 0 0.9
VOUTP OUTP 0 0.9
VOUTN OUTN 0 0.9
