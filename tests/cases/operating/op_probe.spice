* probe with a source on every port
XDUT AD AG AS BD BG BS CD CG CS ED EG ES FD FG FS 0 VDD probe
VDD VDD 0 1.8

* n-channel on, forward
VAD AD 0 1.2
VAG AG 0 1.0
VAS AS 0 0.1

* n-channel on, reverse
VBD BD 0 0.2
VBG BG 0 1.0
VBS BS 0 1.0

* p-channel on, forward
VCD CD 0 0.5
VCG CG 0 0.8
VCS CS 0 1.8

* p-channel off with the gate past the supply, so that GIDL flows, forward
VED ED 0 0
VEG EG 0 3.3
VES ES 0 1.8

* the same, reverse, so that GISL flows
VFD FD 0 1.8
VFG FG 0 3.3
VFS FS 0 0
