* pfet latch near the balanced point of evaluation, both sides conducting
XDUT LN LP VDD comparator_latch_p
VDD VDD 0 1.8
VLP LP 0 0.8
VLN LN 0 0.8
