"""Analog layout primitives for the SKY130 process.

A cell is defined as a vibrant_tiles.primitive.Primitive of Device entries
(help(Primitive) lists its fields), drawn by build.mos_primitive,
mim.mim_primitive or resistor.resistor_primitive with its netlist, and
judged by the own checks of vibrant_tiles.checks beside the signoff command.
The README, "Own primitives", walks through an example.
"""
