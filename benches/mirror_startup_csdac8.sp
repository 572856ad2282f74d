* mirror_startup bench for the DAC's parameter set, whose segments and reference stack hold 16 units
.include mirror_startup_default.sp
