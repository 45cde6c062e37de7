# Quiescent current 1.7 times the replica ratio

The first output-stage netlist drew 465 uA in MNO and MPO at mid-supply (tt_1v20_27c), against 27 times the 10 uA replica current.

## Cause

MNOR was a single 1.11 um finger while MNO used 5 um fingers, and MPOR used 7.4 um fingers against 10 um in MPO. The narrow-width threshold shift of the short devices (L = 0.2 um and 0.3 um) does not cancel between fingers of different width, so the translinear loop set a higher gate drive on the output devices than on their replicas.

## Fix

Each replica is now whole fingers of its output device: MNO is 27 fingers of 1.11 um and MNOR one of them, MPO is 54 fingers of 7.4 um and MPOR two of them. The battery devices and their replicas share one finger width as well (9 um for MBN, 10 um for MBP). Iq fell to 255 uA at the next run.
