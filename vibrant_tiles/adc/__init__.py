"""The SAR ADC's own analyses, such as the comparator's noise bench."""
