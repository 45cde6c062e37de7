# Datasheet test cases

run/ is laid out as the build/datasheet folder of `make datasheet`, with one run of each datasheet bench and the two quiescent-current sweeps. Its tables are short and made by hand in the formats that the benches write with wrdata and echo, so that the tests can check which samples each plot reads. The tests that must fail damage a copy of it.
