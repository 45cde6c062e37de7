# Sink FVF loop ringing with jonbuf_out extracted

On the schematic the sink's FVF loop read at most 4.3 % overshoot (row sink_fvf_step, at most 10 %). The first `signoff run -j 6 signoff/jonbuf.toml` with the redrawn jonbuf_out read 19.4 % at ff_1v26_0c, and the source's loop 8.0 %.

## Cause

The redrawn block puts 81 fF of wiring on YN, 95 fF on ZN and 66 fF on SN (and about the same on YP, ZP and SP), read from the extracted netlist of that run. XMIN was then 0.5 um x 0.3 um, whose gate is about 2 fF, and XCFN 0.36 pF, so the extra capacitance on ZN brought the loop's second pole down towards its crossover.

## Fix

With those capacitances added to the schematic as a probe (not kept), XCFN and XCFP of 0.65 pF (21 um MIM) and XMIN of 1 um x 0.3 um brought the sink's overshoot at ff_1v26_0c to 3.4 % and the source's to 6.0 %, and XMFN keeps its VDS. The rail recovery did not move (305 ns at ss_1v14_0c in the same probe). jonbuf_out was rebuilt with the two capacitors and XMIN, and the extracted loops bench then read 3.3 % (source) and 3.3 % (sink) at ff_1v26_0c and 4.7 % worst for the replica loop (`signoff sim signoff/jonbuf.toml loops` at the five corners, and the sign-off run after it).
