* a test model library whose second section opens inside the first
.lib first
.include models/first.spice
.lib second
.include models/second.spice
.endl second
.endl first
