* mirror bench for the DAC's parameter set, whose segments and reference stack hold 16 units
.include mirror_default.sp
