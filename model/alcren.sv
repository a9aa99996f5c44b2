// Alcren real-number model

// The defaults are round values near the typical corner. The model bench
// overrides every one of them with its fit at the corner being judged.
module alcren #(
    // Fit conditions: the supply of the block simulations and the VREF
    // held on MP3 while MD was characterised
    parameter real VDD_FIT = 3.3,
    parameter real VREF_HELD = 1.0,

    // Core: gate-source difference of MN1 and the eight MN2 units
    parameter real DVGS0 = 0.056,
    parameter real DVGS1 = 1.9e-4,
    parameter real DVGS2 = 0.0,
    parameter real DVGS3 = 0.0,
    parameter real LINE = 0.0,

    // Core: source-gate voltage of MP1
    parameter real VSGP0 = 1.1,
    parameter real VSGP1 = 0.0,
    parameter real VSGP2 = 0.0,

    // One rppd unit of RS and the string
    parameter real RU0 = 3150.0,
    parameter real RU1 = 0.0,
    parameter real RU2 = 0.0,

    // MP3 against MP1: relative current gain per volt of extra drain voltage
    parameter real LAMBDA0 = 0.0,
    parameter real LAMBDA1 = 0.0,

    // MD: source-gate voltage at the nominal current, and its slope in ln(I)
    parameter real VSG0 = 0.7,
    parameter real VSG1 = -1.6e-3,
    parameter real VSG2 = 0.0,
    parameter real VSG3 = 0.0,
    parameter real SLOPE0 = 0.035,
    parameter real SLOPE1 = 0.0,

    // Trim switch conductance: GA + GB * VDD + GC * source voltage
    parameter real GA0 = -5.0e-3,
    parameter real GA1 = 0.0,
    parameter real GA2 = 0.0,
    parameter real GB0 = 4.0e-3,
    parameter real GB1 = 0.0,
    parameter real GB2 = 0.0,
    parameter real GC0 = -4.0e-3,
    parameter real GC1 = 0.0,
    parameter real GC2 = 0.0
) (
    input real vdd,
    input real temperature,
    input logic [4:0] trim,
    output real vref
);
    localparam int RS_UNITS = 12;
    localparam int FIXED_UNITS = 45;

    function automatic real poly(input real c0, input real c1, input real c2, input real c3,
                                 input real x);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    function automatic real parallel(input real a, input real b);
        return a * b / (a + b);
    endfunction

    function automatic real evaluate(input real supply, input real celsius, input logic [4:0] code);
        real t, dvgs, vsgp, ru, lambda, i_core, i_nominal, i_out;
        real vsg, tap, segment, conductance, result;
        t = celsius - 27.0;

        // Core current: the pair's gate-source difference over RS
        dvgs = poly(DVGS0, DVGS1, DVGS2, DVGS3, t);
        ru = poly(RU0, RU1, RU2, 0.0, t);
        i_core = dvgs * (1.0 + LINE * (supply - VDD_FIT)) / (RS_UNITS * ru);

        // MP3 copies it, with more drain voltage than MP1
        vsgp = poly(VSGP0, VSGP1, VSGP2, 0.0, t);
        lambda = poly(LAMBDA0, LAMBDA1, 0.0, 0.0, t);
        i_nominal = dvgs / (RS_UNITS * ru) * (1.0 + lambda * (VDD_FIT - VREF_HELD - vsgp));

        // Settle VREF and the output current together
        result = VREF_HELD;
        repeat (4) begin
            i_out = i_core * (1.0 + lambda * (supply - result - vsgp));

            // MD sets the bottom of the string
            vsg = poly(VSG0, VSG1, VSG2, VSG3, t) + poly(SLOPE0, SLOPE1, 0.0, 0.0, t) * $ln(i_out / i_nominal);

            // Walk up the segments, each bypassed by its switch when its bit is set
            tap = vsg;
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                segment = (1 << bit_index) * ru;
                if (code[bit_index]) begin
                    conductance = poly(GA0, GA1, GA2, 0.0, t) + poly(GB0, GB1, GB2, 0.0, t) * supply
                        + poly(GC0, GC1, GC2, 0.0, t) * tap;
                    if (conductance > 0.0)
                        segment = parallel(segment, 1.0 / conductance);
                end
                tap = tap + i_out * segment;
            end
            result = tap + i_out * FIXED_UNITS * ru;
        end
        return result;
    endfunction

    // Unknown or out-of-range inputs give NaN
    always @* begin
        if ($isunknown(trim) || vdd != vdd || temperature != temperature
            || vdd < 2.4 || vdd > 3.6 || temperature < -40.0 || temperature > 125.0)
            vref = $bitstoreal(64'h7ff8_0000_0000_0000);
        else
            vref = evaluate(vdd, temperature, trim);
    end
endmodule
