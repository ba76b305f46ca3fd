* a test model library of two sections, each naming its model file by a relative path
.lib first
.param scale=1
.include "models/first.spice"
.endl first

.lib second
* a comment inside a section is not a card
.param scale=2
.include models/second.spice
.endl second
