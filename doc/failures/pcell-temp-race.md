# Fault build lost to the PCell library's temporary file

The first `.ci/run` on a clean clone with both circuit faults failed the faults check: the build of replica_resistor_two_segments stopped in KLayout's start-up with `FileNotFoundError: /tmp/rfcmim_code_pre.py`, and signoff counted the failed build as no catch. The same check had passed in the whole sign-off run before it.

signoff plants the two faults in two copies at once, and each runs `make gds`. The kit's PCell library (sg13g2_pycell_lib) preprocesses some cell code into a file of a fixed name in the temporary folder, imports it and removes it. Two KLayout processes that start together share that name, and one removes the file while the other still reads it.

The Makefile now gives every KLayout run a temporary folder of its own, build/tmp/TARGET, through TMPDIR, which Python's tempfile follows. Two copies of the project, or targets of one make -j, no longer share the file.
