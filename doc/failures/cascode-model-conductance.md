# Model crossing high with the cascode's input conductance

The first model of the cascoded Miller path put DPB to ground through XMNC2's input conductance, read from the summing stage's DPB pin with GP held (1.13 mS at tt_1v20_27c, about gm of XMNC2), in series with rz and cc. The model then crossed unity at 24.9 MHz against the transistors' 17.3 MHz at tt_1v20_27c, 44 % high (`signoff sim signoff/jonbuf.toml model --corner tt_1v20_27c --schematic`). A try that read DPB's admittance in place, with GP free, gave 112 uS and 11.7 pF at 1 MHz and a crossing at 78 MHz.

## Cause

The series resistance (rz + 1/gm, about 1 kOhm) with cc puts a pole near 28 MHz in the model's Miller path, close to the crossover, which weakens the compensation. In the transistors the same path behaves as an ideal current buffer: with rz raised from 0.1 to 1 kOhm both crossed much higher (84 MHz transistors, 110 MHz model), but at 0.1 kOhm the transistors matched a model whose DPB sits at 1 S. Holding NCAS at AC ground changed the transistors' crossing by 4 % only, so it is not the cascode's gate.

## Fix

The model takes the cascode as an ideal buffer: DPB is held by 1 S, and the share hc of the current into DPB that leaves jonbuf_sum at GP (0.98, read at 10 Hz from a fourth run with a test current into DPB) flows into GP. The model then lands within 1.7 to 6 % of the transistors at the five corners on the schematic.
