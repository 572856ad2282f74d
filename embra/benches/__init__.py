"""Post scripts of the DAC's benches, one module a bench."""
