# Datasheet test cases

run/ is laid out as the build/datasheet folder of `make datasheet`, with one run of each datasheet bench and the two quiescent-current sweeps. The supply rejection with the Miller capacitor on GP (datasheet_psrr_gp) is the table of datasheet_psrr lowered by 6 dB. Its tables are short and made by hand in the formats that the benches write with wrdata and echo, so that the tests can check which samples each plot reads. The tests that must fail damage a copy of it.
