* nfet latch near the balanced point of evaluation, both sides conducting
XDUT LN LP XN XP 0 comparator_latch_n
VLP LP 0 0.9
VLN LN 0 0.9
VXP XP 0 0.1
VXN XN 0 0.1
