# Model bench: dependent excitations and the SPARSE solver

## Output block from two runs

The first cut of benches/model/blocks_ac.sp solved the output block's two-port from two AC runs, a signal at INN and a test current into GP. At tt_1v20_27c it gave r2 = -3.9 kOhm, a negative conductance into GP and -27 pF at OUT.

Both excitations reach OUT only through GP, so in both runs v(out)/v(gp) is the same ratio and the two equations for the output block are nearly dependent. The determinant is the small difference of two large products, and the solution is noise.

We added a third run with a test current into OUT. The output block is now solved from the two runs with no input signal (current into GP, current into OUT), and the summing stage from the input run and the GP run. The linear stand-in in tests/cases/model/linear_core.sp recovers every admittance within 1 %, and the transistors give r2 = 4.4 kOhm and gm2 = 7.2 mS at tt_1v20_27c.

## Model in the loop-break bench

The model's loop gain, in the same loop-break bench as the transistors' (1 GH to close the loop at DC, 1 F to feed INN), came out as 55 dB at 30 kHz and then rose again to over 100 dB, with no unity-gain crossing. The same model closed in unity gain, and a linear SPICE macromodel in the loop-break bench, both behaved.

Taking out either rail limit (the clamp on GP or the one on OUT) cured it, and so did KLU in place of SPARSE with the limits in. Setting the limits' conductance to exactly zero far from the rails did not help, so it is the limits' matrix entries and not their size that upset SPARSE beside the 1 F and 1 GH elements. We did not find the exact cause inside the solver. The model deck (benches/model/model_ac.sp) sets `.options klu`, and its one-pole case in tests/test_model.py crosses at gm1/(2 pi Cc) within 1 %.

## Points of ac lin

`ac lin 2 10 1meg` in a control block ran one point, not two. The block bench uses `ac dec 1 10 1meg` and reads index 0 (10 Hz) and index 5 (1 MHz).
