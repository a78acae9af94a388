* header of the stand-in simulator
.temp 25
.param vdd=1.2
