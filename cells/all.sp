* cacrel leaf blocks, for hand runs
.include bias.sp
.include ota.sp
.include ldo_pass.sp
.include probe.sp
.include shifter.sp
