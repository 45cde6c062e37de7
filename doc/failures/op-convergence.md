# Operating points that need gmin stepping

Every operating point of the buffer starts with a failed Newton solve and converges only through ngspice's dynamic gmin stepping, and some through source stepping after that. The rppd resistors print "V(i1,c) voltage is greater than specified by vmax" during those first iterations. In the first version of the FVF battery one operating point (ss_1v14_0c, input 0.2 V) failed every stepping method and fell back to a transient, which ended in the middle of an oscillation and read 35 mV of offset against the 0.42 mV of a DC sweep.

## Cause

- The kit's MOS model is PSP 103 compiled to OSDI, and the compiled model limits no junction or gate voltage between Newton iterations. From ngspice's all-zero starting point a node fed by a current source through an off transistor has almost no conductance, so the first iterations throw node voltages far beyond the supply. A single PMOS diode fed by 270 uA shows it alone ("singular matrix: check node", then dynamic gmin stepping).
- The kit's rppd model card sets no vmax, so the r3_cmc model keeps its default of 9.9e9 V. The warning therefore means an iteration put more than 9.9e9 V across a resistor body. It marks the same divergence and never appears at a solution.
- The one fallback to a transient came from the unstable replica loop of doc/failures/replica-loop-stability.md, not from the solver.

## Fix

- Every configuration now sets rshunt=1e10 with its other ngspice options. The 10 GOhm from every node to ground takes the singular rows out of the matrix, so gmin and source stepping finish. It adds 0.1 nA per volt to each node, below every current in the design (the smallest, an IB/8 unit at ss_1v14_0c, is 0.23 uA).
- make test ends with `make op-check` (scripts/check_op.py), which reads every run log of the sign-off run and fails on any operating point that fell back to a transient.

The gmin stepping itself stays, because it comes from the compiled model and not from the circuit. The 29 design-review runs of `make review` needed gmin stepping in every run and source stepping in 14, and none fell back to a transient.

## The revised output stage

With the output-stage repairs, 1 TOhm was no longer enough at ss_1v14_0c: the start-up bench's operating point and 7 of 30 mismatch samples of the offset bench failed every stepping method and fell back to a transient, and the start-up bench read a supply current of -63 uA as its reference. More iterations (itl1, itl6) and more steps (gminsteps, srcsteps) did not help, and gmin=1e-10 did not either. rshunt=1e10 made every operating point converge, in the start-up bench at the five corners and in 30 samples of the offset bench at ss_1v14_0c, ss_1v14_105c and tt_1v20_27c (`make op-check` on those runs).
