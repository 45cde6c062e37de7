# Review test cases

These inputs are written by hand in the formats that the review decks leave in their run folders: devices_* are listings of ngspice's `show` with altshow set, log_* are run logs with printed figures, and sweep_* are wrdata tables of the input sweep. The garbled, missing, unknown, none, twice, transient and complex cases must fail.

run/ is laid out as a `signoff sim --out run` folder with one review_op and one review_sweep run, for the tests that write result files.
