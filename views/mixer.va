// ============================================================================
// mixer.va    behavioural model of the bulk-driven mixer
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module mixer(VDD, VSS, RF, LOP, LON, IFP, IFN, IREF);
    inout VDD, VSS, RF, LOP, LON, IFP, IFN, IREF;
    electrical VDD, VSS, RF, LOP, LON, IFP, IFN, IREF;
    electrical p, g, b, bp, bn;
    branch (RF, p) rf_series;
    branch (LOP, bp) well_p;
    branch (LON, bn) well_n;

    // The passives are instance parameters, which the deck sets to the
    // kit's values at its corner.  Left at 0, each takes the card's typical
    // value, which can follow temper: an instance parameter on a card
    // cannot, since ngspice then reports it as no such parameter.
    (*type="instance"*) parameter real cin = 0.0 from [0:inf);
    (*type="instance"*) parameter real rg  = 0.0 from [0:inf);
    (*type="instance"*) parameter real rw  = 0.0 from [0:inf);
    (*type="instance"*) parameter real rl  = 0.0 from [0:inf);
    parameter real cin_typical = 1.8e-12 from (0:inf);
    parameter real rg_typical  = 2e4     from (0:inf);
    parameter real rw_typical  = 1e3     from (0:inf);
    parameter real rl_typical  = 2.3e3   from (0:inf);

    // input network
    parameter real cgate     = 1e-12    from (0:inf);
    parameter real rin       = 0.0      from [0:inf);

    // wells
    parameter real rwell     = 0.0      from [0:inf);
    parameter real cwell     = 1e-13    from [0:inf);
    parameter real cbulk     = 1e-13    from [0:inf);

    // loads
    parameter real cdrain    = 1e-13    from [0:inf);

    // reference pin and bias
    parameter real iref0     = 1e-5     from (0:inf);
    parameter real vsg0      = 0.5      from (0:inf);
    parameter real nvt_ref   = 0.035    from (0:inf);
    parameter real vgs0      = 0.6      from (0:inf);
    parameter real nvt_bias  = 0.035    from (0:inf);
    parameter real ratio     = 0.75     from (0:inf);

    // drain current of one device against its well voltage
    parameter real i0        = 1e-4     from [0:inf);
    parameter real centre0   = 0.0;
    parameter real width0    = 0.1      from (0:inf);
    parameter real a1        = 1e-3;
    parameter real centre1   = 0.0;
    parameter real width1    = 0.1      from (0:inf);
    parameter real a2        = 0.0;
    parameter real centre2   = 0.0;
    parameter real width2    = 0.1      from (0:inf);
    parameter real a3        = 0.0;
    parameter real centre3   = 0.0;
    parameter real width3    = 0.1      from (0:inf);

    // Between two tables' temperatures each coefficient is the weighted sum
    // of the two tables' curves, blend being the next table's weight, since
    // the logistics' own parameters do not move smoothly from one table to
    // the next.
    parameter real blend         = 0.0  from [0:1];
    parameter real i0_next       = 1e-4 from [0:inf);
    parameter real centre0_next  = 0.0;
    parameter real width0_next   = 0.1  from (0:inf);
    parameter real a1_next       = 1e-3;
    parameter real centre1_next  = 0.0;
    parameter real width1_next   = 0.1  from (0:inf);
    parameter real a2_next       = 0.0;
    parameter real centre2_next  = 0.0;
    parameter real width2_next   = 0.1  from (0:inf);
    parameter real a3_next       = 0.0;
    parameter real centre3_next  = 0.0;
    parameter real width3_next   = 0.1  from (0:inf);

    // temperatures that the card's parameters cover, C
    parameter real temp_low  = -40.0;
    parameter real temp_high = 85.0;

    real vg, wp, wn, reference, vref, vcrit, celsius;
    real c_in, r_gate, r_well, r_load;

    // Logistic switching of a coefficient against the well voltage; the
    // exponent is clamped so that a far LO excursion cannot overflow.
    analog function real switched;
        input v, centre, width;
        real v, centre, width, x;
        begin
            x = (v - centre) / width;
            if (x > 40.0) x = 40.0;
            if (x < -40.0) x = -40.0;
            switched = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    // One coefficient against the well voltage, blended between two tables.
    analog function real coefficient;
        input v, a, centre, width, a_next, centre_next, width_next, weight;
        real v, a, centre, width, a_next, centre_next, width_next, weight;
        begin
            coefficient = (1.0 - weight) * a * switched(v, centre, width)
                + weight * a_next * switched(v, centre_next, width_next);
        end
    endfunction

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        if (celsius < temp_low - 1e-6 || celsius > temp_high + 1e-6) begin
            $fatal(0, "mixer_view: the model card covers %g to %g C, not %g C", temp_low, temp_high, celsius);
        end

        c_in = cin > 0.0 ? cin : cin_typical;
        r_gate = rg > 0.0 ? rg : rg_typical;
        r_well = rw > 0.0 ? rw : rw_typical;
        r_load = rl > 0.0 ? rl : rl_typical;

        // input network
        V(rf_series) <+ rin * I(rf_series);
        I(p, g) <+ c_in * ddt(V(p, g));
        I(g, VSS) <+ cgate * ddt(V(g, VSS));
        I(g, b) <+ V(g, b) / r_gate;

        // Reference diode and the replica's gate voltage.  The diode's
        // voltage is limited between Newton steps as a junction's is, so that
        // a first guess far below vsg0 leaves IREF a conducting path.
        vcrit = vsg0 + nvt_ref * ln(nvt_ref / (`M_SQRT2 * iref0));
        vref = $limit(V(VDD, IREF), "pnjlim", nvt_ref, vcrit);
        reference = iref0 * exp(min((vref - vsg0) / nvt_ref, 40.0));
        I(VDD, IREF) <+ reference;
        V(b, VSS) <+ vgs0 + nvt_bias * ln(max(reference, 1e-15) / iref0);
        I(VDD, VSS) <+ ratio * reference;

        // wells: RW at the pin, the device bodies behind the well's own loss
        I(LOP, VSS) <+ V(LOP, VSS) / r_well;
        I(LON, VSS) <+ V(LON, VSS) / r_well;
        V(well_p) <+ rwell * I(well_p);
        V(well_n) <+ rwell * I(well_n);
        I(bp, VSS) <+ cbulk * ddt(V(bp, VSS));
        I(bn, VSS) <+ cbulk * ddt(V(bn, VSS));
        I(bp, VDD) <+ cwell * ddt(V(bp, VDD));
        I(bn, VDD) <+ cwell * ddt(V(bn, VDD));

        // loads
        I(VDD, IFP) <+ V(VDD, IFP) / r_load;
        I(VDD, IFN) <+ V(VDD, IFN) / r_load;
        I(IFP, VSS) <+ cdrain * ddt(V(IFP, VSS));
        I(IFN, VSS) <+ cdrain * ddt(V(IFN, VSS));

        // pair
        vg = V(g, b);
        wp = V(bp, VSS);
        wn = V(bn, VSS);
        I(IFP, VSS) <+ coefficient(wp, i0, centre0, width0, i0_next, centre0_next, width0_next, blend)
            + coefficient(wp, a1, centre1, width1, a1_next, centre1_next, width1_next, blend) * vg
            + coefficient(wp, a2, centre2, width2, a2_next, centre2_next, width2_next, blend) * vg * vg
            + coefficient(wp, a3, centre3, width3, a3_next, centre3_next, width3_next, blend) * vg * vg * vg;
        I(IFN, VSS) <+ coefficient(wn, i0, centre0, width0, i0_next, centre0_next, width0_next, blend)
            + coefficient(wn, a1, centre1, width1, a1_next, centre1_next, width1_next, blend) * vg
            + coefficient(wn, a2, centre2, width2, a2_next, centre2_next, width2_next, blend) * vg * vg
            + coefficient(wn, a3, centre3, width3, a3_next, centre3_next, width3_next, blend) * vg * vg * vg;
    end
endmodule
