// Alcren real-number model

// The defaults are the model bench's fit at the typical corner, and
// tables/alcren_model_corners.sv holds the fits of all four corners. The
// model bench overrides every fitted parameter at the corner being judged.
module alcren #(
    // Fit conditions: the supply of the block simulations and the VREF
    // held on MP3 while MD was characterised
    parameter real VDD_FIT = 3.3,
    parameter real VREF_HELD = 1.0,

    // Supply range of regulation, the supply at which the core conducts,
    // and the least drop from VDD to VREF below regulation
    parameter real VDD_MIN = 2.4,
    parameter real VDD_MAX = 3.6,
    parameter real VDD_START = 0.8,
    parameter real HEADROOM = 0.3,

    // Core: gate-source difference of MN1 and the eight MN2 units
    parameter real DVGS0 = 0.0588671,
    parameter real DVGS1 = 0.000193519,
    parameter real DVGS2 = 2.92651e-08,
    parameter real DVGS3 = -4.60088e-11,
    parameter real LINE = -0.00464789,

    // Core: source-gate voltage of MP1
    parameter real VSGP0 = 1.17641,
    parameter real VSGP1 = 0.000713839,
    parameter real VSGP2 = -1.51171e-07,

    // One rppd unit of RS in the core, and one of the output string
    parameter real RS_UNIT0 = 3153.0,
    parameter real RS_UNIT1 = 0.457656,
    parameter real RS_UNIT2 = 0.00123536,
    parameter real STRING_UNIT0 = 3152.98,
    parameter real STRING_UNIT1 = 0.457596,
    parameter real STRING_UNIT2 = 0.00123288,

    // MP3 against MP1: relative current gain per volt of extra drain voltage
    parameter real LAMBDA0 = 0.00161517,
    parameter real LAMBDA1 = 3.58045e-07,

    // MD: source-gate voltage at the nominal current, and its slope in ln(I)
    parameter real VSG0 = 0.723121,
    parameter real VSG1 = -0.00088941,
    parameter real VSG2 = -1.20245e-06,
    parameter real VSG3 = 1.44287e-10,
    parameter real SLOPE0 = 0.0715807,
    parameter real SLOPE1 = 0.000255347,

    // Trim switch conductance: GA + GB * VDD + GC * source voltage
    parameter real GA0 = 0.000907186,
    parameter real GA1 = -1.12823e-05,
    parameter real GA2 = 4.96398e-08,
    parameter real GB0 = 0.00438108,
    parameter real GB1 = -1.32991e-05,
    parameter real GB2 = 2.20522e-08,
    parameter real GC0 = -0.00550051,
    parameter real GC1 = 1.72739e-05,
    parameter real GC2 = -3.29917e-08
) (
    input real vdd,
    input real temperature,
    input logic [4:0] trim,
    output real vref
);
    localparam int RS_UNITS = 10;
    localparam int FIXED_UNITS = 30;

    function automatic real poly(input real c0, input real c1, input real c2, input real c3,
                                 input real x);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    function automatic real parallel(input real a, input real b);
        return a * b / (a + b);
    endfunction

    function automatic real evaluate(input real supply, input real celsius, input logic [4:0] code);
        real t, dvgs, vsgp, rs, string_unit, lambda, i_core, i_nominal, i_out;
        real vsg, tap, segment, conductance, result;
        t = celsius - 27.0;

        // Core current: the pair's gate-source difference over RS
        dvgs = poly(DVGS0, DVGS1, DVGS2, DVGS3, t);
        rs = RS_UNITS * poly(RS_UNIT0, RS_UNIT1, RS_UNIT2, 0.0, t);
        i_core = dvgs * (1.0 + LINE * (supply - VDD_FIT)) / rs;

        // MP3 copies it, with more drain voltage than MP1
        vsgp = poly(VSGP0, VSGP1, VSGP2, 0.0, t);
        lambda = poly(LAMBDA0, LAMBDA1, 0.0, 0.0, t);
        i_nominal = dvgs / rs * (1.0 + lambda * (VDD_FIT - VREF_HELD - vsgp));

        // String units carry the output current
        string_unit = poly(STRING_UNIT0, STRING_UNIT1, STRING_UNIT2, 0.0, t);

        // Settle VREF and the output current together
        result = VREF_HELD;
        repeat (4) begin
            i_out = i_core * (1.0 + lambda * (supply - result - vsgp));

            // MD sets the bottom of the string
            vsg = poly(VSG0, VSG1, VSG2, VSG3, t) + poly(SLOPE0, SLOPE1, 0.0, 0.0, t) * $ln(i_out / i_nominal);

            // Walk up the segments, each bypassed by its switch when its bit is set
            tap = vsg;
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                segment = (1 << bit_index) * string_unit;
                if (code[bit_index]) begin
                    conductance = poly(GA0, GA1, GA2, 0.0, t) + poly(GB0, GB1, GB2, 0.0, t) * supply
                        + poly(GC0, GC1, GC2, 0.0, t) * tap;
                    if (conductance > 0.0)
                        segment = parallel(segment, 1.0 / conductance);
                end
                tap = tap + i_out * segment;
            end
            result = tap + i_out * FIXED_UNITS * string_unit;
        end
        return result;
    endfunction

    // Below VDD_MIN, VREF is the regulated value at VDD_MIN or VDD less the
    // headroom, whichever is lower, and 0 V until the core conducts. Note
    // that the extracted top, powered up to a fixed supply between about
    // 1.3 and 2.0 V, can settle above the regulated value instead.
    function automatic real supplied(input real supply, input real celsius, input logic [4:0] code);
        real regulated, ceiling;
        if (supply >= VDD_MIN)
            return evaluate(supply, celsius, code);
        if (supply < VDD_START)
            return 0.0;

        regulated = evaluate(VDD_MIN, celsius, code);
        ceiling = supply - HEADROOM > 0.0 ? supply - HEADROOM : 0.0;
        return ceiling < regulated ? ceiling : regulated;
    endfunction

    // Unknown or out-of-range inputs give NaN
    always @* begin
        if ($isunknown(trim) || vdd != vdd || temperature != temperature
            || vdd < 0.0 || vdd > VDD_MAX || temperature < -40.0 || temperature > 125.0)
            vref = $bitstoreal(64'h7ff8_0000_0000_0000);
        else
            vref = supplied(vdd, temperature, trim);
    end
endmodule
