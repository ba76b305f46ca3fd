* a test model library whose include names no file
.lib first
.include
.endl first
