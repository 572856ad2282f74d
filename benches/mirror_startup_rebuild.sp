* mirror_startup bench for the rebuild set, whose reference stack holds 8 units
.include mirror_startup_default.sp
.param units = 8
