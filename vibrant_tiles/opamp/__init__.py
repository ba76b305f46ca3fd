"""The op-amp's own analyses: the sizing module, its behavioural model's fit, and its runs under the
kit's binned library, at the crossings and on the extraction's wiring."""
