* nlatch operating point
XDUT LN LP XN XP VSS nlatch
VSS VSS 0 0

* latch nodes held apart as after a decision, LP high
VLP LP 0 1.0
VLN LN 0 0.7

* integration nodes
VXP XP 0 0.2
VXN XN 0 0.2
