* unit_cell bench for the rebuild set, whose unit cell holds 8 units
.include unit_cell_default.sp
.param units = 8
.end
