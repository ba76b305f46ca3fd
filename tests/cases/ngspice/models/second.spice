* a test model file of the second section: a resistor model of 2 kOhm a square
.model rsecond r rsh=2000
