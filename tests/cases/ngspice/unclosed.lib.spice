* a test model library whose section has no .endl
.lib first
.include models/first.spice
