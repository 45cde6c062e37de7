# Slow settling of the model near its upper swing limit

In the first `make model-records`, the model at ss_1v14_105c took 481 ns for the rise of the 0.5 V step at 0.85 V (0.6 V to 1.1 V), against 135 ns for the same step at mid-supply. Its THD at 100 kHz at that corner was -72.3 dB at 1 Vpp against -124.2 dB at 0.8 Vpp. Both are records on the model, not on the transistors, and neither is a point that the specification judges.

## Cause

The model's rail limits in models/jonbuf.va are a softplus of width knee (10 mV at first) with a conductance glimit (1 S) beyond each swing limit. Inside the limit their current is glimit * knee * exp(-d / knee) at a distance d, and their conductance is glimit * exp(-d / knee). At ss_1v14_105c the card sets swing_high to 16.5 mV, so a 1.1 V output is 24 mV inside the limit, where the limit sinks about 0.9 mA and adds about 90 mS across OUT. That is more than ten times gm2 (5.9 mS), so the loop gain at that level collapses and the last millivolt settles slowly. The 1 Vpp sine at that corner reaches 1.07 V, 53 mV inside the limit, where the added conductance is still comparable to gm2.

A copy of the run with `+ knee=2e-3` appended to the card settled in 135 ns, and one with `+ glimit=0.05` in 154 ns, so the knee and not the step sets the figure. Whether the transistors also slow down at that level was not simulated, because the settle bench steps only about mid-supply.

## Fix

The knee is now 2 mV, which the model bench writes on every card (scripts/measure/model.py). At 10 mV inside a swing limit the limits then add 6.7 mS across OUT, about gm2, and at 20 mV 45 uS, so they matter only where the output devices leave saturation too. Records with OUT within about 20 mV of a swing limit are still read as the model's limits and not as the buffer's. The records in doc/model_records.md were made again after the change (`make model-records`).
