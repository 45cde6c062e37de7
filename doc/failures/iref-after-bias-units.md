# Output-stage current 17 % high after the bias block was drawn

Once jonbuf_bias was drawn, output_stage_current failed at ff_1v26_0c with the supply at 1.26 V: 16.9 % over 270 uA, against 9.7 % before. Every other corner had moved up by about 7 % too, on the schematic as well as extracted.

## Cause

The drawing split the fold-source diode XMPF (28 um in three fingers) into three one-finger units of 9.33 um, so that it could alternate with XMP4. Iref into D comes from XMRD in jonbuf_out, still one three-finger device, and the replica's Iref from XMRA. The model does not treat three separate one-finger devices as it treats one three-finger device of the same width, so the mirror from PFOLD into D gained about 7 %, and Iq followed it.

## Fix

XMRA went from 5.4 um to 5 um and XMRD from 25 um to 23.1 um, which sets Iref near 9.3 uA and Iq to 270 uA at the typical corner. The row now reads -5.6 % to +7.6 % over the five corners at both supplies. A first try with XMRD at 23 um in three fingers failed LVS, because 7.67 um fingers are off the 10 nm grid and the kit's PCell drew a broken device. 23.1 um gives 7.7 um fingers.

## Probe nets

In the same run the loops bench found no node x1.xcore.xout.nb, because the extracted netlist names unlabelled nets by position. The jonbuf_out script now labels D, NB, SP, SN, YP and YN on their Metal3 spines, without pins, and the extracted netlist keeps those names.
