# Static error at VDD - 0.2 V above the start-up band

After the hot-corner gain work the three start-up rows still failed at ff_1v26_105c. The supply current reached its operating-point value, but the output stayed 1.4 to 1.6 mV from the input at 1.06 V (operating point at ff_1v26_105c), outside the 1 mV band.

## Cause

With the N pair carrying the tail, the sinks carried only the 40 uA branch. Their VGS, which is also the drain of the mirror's left cascode XMNC1, fell until XMNC1 left saturation (-42 mV at tt_1v20_27c and -121 mV at ff_1v26_105c with the input at VDD - 0.2 V). The two sinks then no longer saw the same drain voltage, and the copy error appeared as offset. The switch compensation sources XMPK1 and XMPK2 were also in triode there (-37 mV at tt_1v20_27c), because they carried 37 uA at gm/ID 8.

## Fix

- Two more copies of half the N tail (XMPJ1, XMPJ2) feed the sink nodes, so the sinks carry the branch plus half the tail (70 to 84 uA) at every input level and the mirror keeps its headroom.
- XMPK1, XMPK2 and the new sources are 40 um / 1 um, so they stay saturated at the full switch current.

The offset at VDD - 0.2 V fell to 0.36 mV at tt_1v20_27c and 0.35 mV at ff_1v26_105c, and every start-up row is met at every corner. The extra sources draw about 85 uA at VDD - 0.2 V and 10 uA at mid-supply from the supply.
