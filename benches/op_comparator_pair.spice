* comparator pair at the top of the input range, sharing half again the tail's current at the balanced point
XDUT INN INP TAIL XN XP 0 comparator_pair
VINP INP 0 1.1
VINN INN 0 1.1
ITAIL TAIL 0 150u
VXP XP 0 0.3
VXN XN 0 0.3
