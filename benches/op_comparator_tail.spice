* comparator tail at the balanced point of evaluation, with half again its current there
XDUT CLK TAIL 0 comparator_tail
VCLK CLK 0 1.8
ITAIL 0 TAIL 150u
