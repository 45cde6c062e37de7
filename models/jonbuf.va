// jonbuf two-stage macromodel with split cascoded Miller compensation, with parameters from the block benches.
//
// No parameter has a usable default. Each defaults to UNSET, which lies
// outside its range (or is excluded from it), so a card that leaves an entry
// out stops the simulation with "Parameter NAME is out of bounds!" instead of
// falling back to a typical value. The operating-point variable defaulted
// counts the entries that the card left out, and the model bench requires 0.

`include "constants.vams"
`include "disciplines.vams"

`define UNSET -1.0e30
`define GBUFFER 1.0   // S, each cascode's input conductance, taken as ideal

module jonbuf(vdd, vss, ibias, inp, inn, out);
    inout vdd, vss, ibias, inp, inn, out;
    electrical vdd, vss, ibias, inp, inn, out;
    electrical gp, czn, dpb, czp, dnb;

    // INPUT AND FIRST STAGE
    parameter real vos = `UNSET from (-inf:inf) exclude `UNSET;  // input offset, V
    parameter real gm1 = `UNSET from (0:inf);       // input pairs through the summing stage at mid-supply, A/V
    parameter real gm1_low = `UNSET from (0:inf);   // at level_low, A/V
    parameter real gm1_high = `UNSET from (0:inf);  // at level_high, A/V
    parameter real level_low = `UNSET from [0:inf);  // input level of gm1_low above VSS, V
    parameter real level_high = `UNSET from (0:inf); // input level of gm1_high above VSS, V
    parameter real i1max_rise = `UNSET from (0:inf); // first-stage current limit as OUT rises, A
    parameter real i1max_fall = `UNSET from (0:inf); // and as OUT falls, A
    parameter real r1 = `UNSET from (0:inf);        // output resistance at GP, Ohm
    parameter real c1 = `UNSET from [0:inf);        // capacitance at GP, F

    // COMPENSATION
    parameter real ccn = `UNSET from (0:inf);       // Miller capacitor, OUT to CZN, F
    parameter real rzn = `UNSET from [0:inf);       // series resistor, CZN to DPB, Ohm
    parameter real hcn = `UNSET from (0:inf);       // share of DPB's current that XMNC2 carries into GP
    parameter real ccp = `UNSET from (0:inf);       // Miller capacitor, OUT to CZP, F
    parameter real rzp = `UNSET from [0:inf);       // series resistor, CZP to DNB, Ohm
    parameter real hcp = `UNSET from (0:inf);       // share of DNB's current that XMPC2 carries into GP
    parameter real cf = `UNSET from [0:inf);        // output block, GP to OUT, F
    parameter real gf = `UNSET from (-inf:inf) exclude `UNSET;   // output block, GP to OUT, S

    // OUTPUT STAGE
    parameter real gm2 = `UNSET from (0:inf);       // GP to OUT, A/V
    parameter real r2 = `UNSET from (0:inf);        // output resistance, Ohm
    parameter real c2 = `UNSET from [0:inf);        // capacitance at OUT, F
    parameter real swing_low = `UNSET from (0:inf);  // OUT above VSS, V
    parameter real swing_high = `UNSET from (0:inf); // OUT below VDD, V

    // SUPPLY
    parameter real iq = `UNSET from [0:inf);        // VDD current, A
    parameter real iqo = `UNSET from (0:inf);       // output-stage share of iq, A
    parameter real rbias = `UNSET from (0:inf);     // IBIAS pin, Ohm

    // RAIL LIMITS
    // Not measured: the model bench writes its own choice (scripts/measure/model.py).
    parameter real knee = `UNSET from (0:inf);      // width of the rail limits, V
    parameter real glimit = `UNSET from (0:inf);    // conductance beyond a rail limit, S

    (* desc = "card entries left at their defaults" *) real defaulted;

    real vmid, vid, level, gm, i1, io, hold, isource, isink, vhigh, vlow;

    // Smooth ramp: zero below the knee, v beyond it.
    analog function real ramp;
        input v, width;
        real v, width;
        begin
            if (v / width > 40.0)
                ramp = v;
            else if (v / width < -40.0)
                ramp = 0.0;
            else
                ramp = width * ln(1.0 + exp(v / width));
        end
    endfunction

    analog begin
        defaulted = !$param_given(vos) + !$param_given(gm1) + !$param_given(gm1_low) + !$param_given(gm1_high)
            + !$param_given(level_low) + !$param_given(level_high) + !$param_given(i1max_rise) + !$param_given(i1max_fall)
            + !$param_given(r1) + !$param_given(c1) + !$param_given(ccn) + !$param_given(rzn) + !$param_given(hcn)
            + !$param_given(ccp) + !$param_given(rzp) + !$param_given(hcp) + !$param_given(cf)
            + !$param_given(gf) + !$param_given(gm2) + !$param_given(r2) + !$param_given(c2) + !$param_given(swing_low)
            + !$param_given(swing_high) + !$param_given(knee) + !$param_given(glimit) + !$param_given(iq) + !$param_given(iqo)
            + !$param_given(rbias);

        vmid = 0.5 * (V(vdd) + V(vss));
        vhigh = V(vdd) - swing_high;
        vlow = V(vss) + swing_low;

        // gm1 against the input level, a parabola through the three measured
        // points, held at the end values beyond them.
        level = (0.5 * (V(inp) + V(inn)) - V(vss) - 0.5 * (level_low + level_high)) / (0.5 * (level_high - level_low));
        level = min(1.0, max(-1.0, level));
        gm = gm1 + 0.5 * level * (gm1_high - gm1_low) + level * level * (0.5 * (gm1_high + gm1_low) - gm1);

        // First stage: INP up pulls GP down.
        vid = V(inp, inn) + vos;
        if (vid > 0.0)
            i1 = i1max_rise * tanh(gm * vid / i1max_rise);
        else
            i1 = i1max_fall * tanh(gm * vid / i1max_fall);
        I(gp, vss) <+ i1;
        I(gp, vss) <+ (V(gp) - vmid) / r1;
        I(gp, vss) <+ c1 * ddt(V(gp, vss));

        // GP stays between the rails.
        I(gp, vss) <+ glimit * (ramp(V(gp) - V(vdd), knee) - ramp(V(vss) - V(gp), knee));

        // Split Miller path: OUT through ccn and rzn into DPB and through ccp
        // and rzp into DNB. Each node is held near AC ground by its cascode,
        // which carries the current into GP. A current into DPB starves XMNC2
        // and one into DNB feeds XMPC2, so both raise GP.
        if (rzn > 0.0)
            I(dpb, czn) <+ V(dpb, czn) / rzn;
        else
            V(dpb, czn) <+ 0.0;
        I(czn, out) <+ ccn * ddt(V(czn, out));
        I(dpb, vss) <+ `GBUFFER * V(dpb, vss);
        I(gp, vss) <+ -hcn * `GBUFFER * V(dpb, vss);

        if (rzp > 0.0)
            I(dnb, czp) <+ V(dnb, czp) / rzp;
        else
            V(dnb, czp) <+ 0.0;
        I(czp, out) <+ ccp * ddt(V(czp, out));
        I(dnb, vss) <+ `GBUFFER * V(dnb, vss);
        I(gp, vss) <+ -hcp * `GBUFFER * V(dnb, vss);

        // Output block's own coupling
        I(gp, out) <+ cf * ddt(V(gp, out));
        I(gp, out) <+ gf * V(gp, out);

        // Output stage: GP down pushes current into OUT.
        // OUT stops near each rail as the output devices leave saturation.
        hold = glimit * (ramp(V(out) - vhigh, knee) - ramp(vlow - V(out), knee));
        io = -gm2 * (V(gp) - vmid) - (V(out) - vmid) / r2 - hold;

        // Class-AB split: the source and sink currents keep their product at iqo^2.
        isource = 0.5 * io + sqrt(0.25 * io * io + iqo * iqo);
        isink = isource - io;
        I(vdd, out) <+ isource;
        I(out, vss) <+ isink;
        I(out, vss) <+ c2 * ddt(V(out, vss));

        // Bias and first-stage supply current
        I(vdd, vss) <+ iq - iqo;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
