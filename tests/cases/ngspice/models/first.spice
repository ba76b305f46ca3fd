* a test model file of the first section: a resistor model of 1 kOhm a square
.model rfirst r rsh=1000
