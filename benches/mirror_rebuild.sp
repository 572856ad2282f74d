* mirror bench for the rebuild set, whose reference stack holds 8 units
.include mirror_default.sp
.param units = 8
