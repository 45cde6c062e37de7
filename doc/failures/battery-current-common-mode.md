# Quiescent current rising with the input common mode

With the tail switch steering the tail to the N pair, the output-stage current at zero load rose from 255 uA to 390 uA between mid-supply and VDD - 0.2 V (DC sweep of the input, tt_1v20_27c).

## Cause

The N pair draws its tail current out of the PMOS fold sources. The current left for the summing branch, which is also the current of the floating battery, fell from 58 uA to 36 uA as the N pair took over. Both battery devices then carried less than their replicas, so the gate drive of both output devices rose.

## Fix

An NMOS copy of a quarter of the switched current (XMNK in jonbuf_input) feeds a PMOS reference in jonbuf_sum, whose two mirrors (XMPK1, XMPK2) return half of the N tail to each fold node. The summing branch and the battery now carry the fold-source current at every input level, and the output-stage current stays within 222 to 245 uA from mid-supply to VDD - 0.05 V. The mirrors are sized like the fold sources (80 um2) because their mismatch adds to the offset at high inputs. This also removes the starved summing branch at VDD - 0.2 V that a 120 uA budget would leave.
