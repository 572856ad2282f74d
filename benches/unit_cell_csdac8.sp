* unit_cell bench for the DAC's parameter set, whose segments and reference stack hold 16 units
.include unit_cell_default.sp
