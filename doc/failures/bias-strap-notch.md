# Gate-strap notch and crowded VSS vias in jonbuf_bias

The first DRC run on the redrawn jonbuf_bias (`signoff run -j 2 signoff/jonbuf_bias.toml`) failed with Gat.b twice at the gate strap of XMFL, and with M2.b, M3.b and V2.b at the foot of the VSS spine. LVS, extraction and the tracking bench passed in the same run.

## Cause

- The script snaps every shape to 10 nm. The gate strap started at the top of the unit's gate, and XMFL's gate ends on the 5 nm grid (0.405 um above the cell origin). In the old row position the strap rounded down onto the gate, and once the rows below shrank it rounded up, which left a 5 nm notch.
- The lower end of XRNC now lands on VSS, 0.7 um below the Metal2 track of the bottom substrate tie. Both via stacks sit on the VSS spine, and the script's stub check looked only at tracks of other nets, so the two stacks were drawn too close.

## Fix

- The strap now starts 10 nm below the top of the gate, so it overlaps the gate whichever way the snap goes.
- The resistor bars moved 1 um lower, which puts the VSS stub 1.7 um below the tie track. The stub check now also stops on a track of the stub's own net within one track pitch.

The next run was DRC clean.
