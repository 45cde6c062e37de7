* corner header for the model tests
.param vdd=1.2
.temp 27
.options rshunt=1e12
