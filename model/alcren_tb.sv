// Alcren model testbench

// Round parameters with answers known by hand: the pair gives 60 mV over
// ten 6 kOhm units of RS, so 1 uA, and string units of 5 kOhm give 5 mV a
// step on 0.775 V of MD, with switches of 1 mOhm. Each instance of
// the testbench changes one term.
module alcren_round #(
    parameter real DVGS1 = 0.0,
    parameter real LINE = 0.0,
    parameter real LAMBDA0 = 0.0,
    parameter real VSG1 = 0.0,
    parameter real GA0 = 1.0e3
) (
    input real vdd,
    input real temperature,
    input logic [4:0] trim,
    output real vref
);
    alcren #(.DVGS0(0.06), .DVGS1(DVGS1), .DVGS2(0.0), .DVGS3(0.0), .LINE(LINE),
             .VSGP0(1.1), .VSGP1(0.0), .VSGP2(0.0),
             .RS_UNIT0(6000.0), .RS_UNIT1(0.0), .RS_UNIT2(0.0),
             .STRING_UNIT0(5000.0), .STRING_UNIT1(0.0), .STRING_UNIT2(0.0),
             .LAMBDA0(LAMBDA0), .LAMBDA1(0.0), .VSG0(0.775), .VSG1(VSG1), .VSG2(0.0), .VSG3(0.0),
             .SLOPE0(0.035), .SLOPE1(0.0), .GA0(GA0), .GA1(0.0), .GA2(0.0),
             .GB0(0.0), .GB1(0.0), .GB2(0.0), .GC0(0.0), .GC1(0.0), .GC2(0.0))
        model (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(vref));
endmodule

module alcren_tb;
    real vdd, temperature;
    logic [4:0] trim;
    real ideal_vref, ptat_vref, ctat_vref, switch_vref, line_vref, mirror_vref, typical_vref;
    int failures = 0;
    int checks = 0;

    alcren_round ideal (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(ideal_vref));

    // Default parameters, the typical corner's fit
    alcren typical (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(typical_vref));

    // PTAT pair difference, flat MD: VREF rises with temperature
    alcren_round #(.DVGS1(0.06 / 300.15))
        ptat (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(ptat_vref));

    // Flat current, MD falling 2 mV/C: VREF falls with temperature
    alcren_round #(.VSG1(-2.0e-3))
        ctat (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(ctat_vref));

    // 500 Ohm switches
    alcren_round #(.GA0(2.0e-3))
        switched (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(switch_vref));

    // Core current up 1% a volt of supply
    alcren_round #(.LINE(0.01))
        line (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(line_vref));

    // MP3 1% a volt above MP1
    alcren_round #(.LAMBDA0(0.01))
        mirror (.vdd(vdd), .temperature(temperature), .trim(trim), .vref(mirror_vref));

    // Check one value against its known answer
    task automatic check_value(input string what, input real value, input real wanted, input real tolerance);
        checks++;
        if (value != value) begin
            failures++;
            $display("FAIL %s: unknown output", what);
        end else if (value > wanted + tolerance || value < wanted - tolerance) begin
            failures++;
            $display("FAIL %s: %.9f V, expected %.9f V", what, value, wanted);
        end
    endtask

    // Check that an input gives the unknown output
    task automatic check_unknown(input string what, input real value);
        checks++;
        if (value == value) begin
            failures++;
            $display("FAIL %s: %.9f V instead of the unknown output", what, value);
        end
    endtask

    // Check a point of a supply sweep: a finite value, and no lower than
    // the last one where the sweep must rise
    task automatic check_sweep(input string what, input real value, input real last, input bit rising);
        checks++;
        if (value != value || value > 10.0 || value < -10.0) begin
            failures++;
            $display("FAIL %s: %.9f V is not a finite VREF", what, value);
        end else if (rising && value < last) begin
            failures++;
            $display("FAIL %s: %.9f V, below the %.9f V of the last point", what, value, last);
        end
    endtask

    task automatic apply(input real supply, input real celsius, input logic [4:0] code);
        vdd = supply;
        temperature = celsius;
        trim = code;
        #1;
    endtask

    real previous, hot, cold, room, expected_current, supply;
    real last_ideal, last_typical;
    real sweep_temperatures[3] = '{-40.0, 27.0, 125.0};
    logic [4:0] sweep_codes[3] = '{5'd0, 5'd16, 5'd31};

    initial begin
        // Codes 16 and 21
        $display("alcren_tb: codes 16 and 21");
        apply(3.3, 27.0, 5'd16);
        check_value("code 16", ideal_vref, 1.000, 1e-6);
        room = ideal_vref;
        apply(3.3, 27.0, 5'd21);
        check_value("code 21", ideal_vref, 0.975, 1e-6);
        check_value("code 16 against code 21", room - ideal_vref, 0.025, 1e-6);

        // One step per count
        $display("alcren_tb: one step per count");
        apply(3.3, 27.0, 5'd0);
        check_value("code 0", ideal_vref, 1.080, 1e-6);
        previous = ideal_vref;
        for (int code = 1; code < 32; code++) begin
            apply(3.3, 27.0, code[4:0]);
            check_value($sformatf("step from code %0d to %0d", code - 1, code), previous - ideal_vref, 5.0e-3, 1e-6);
            previous = ideal_vref;
        end

        // Temperature slopes
        $display("alcren_tb: temperature slopes");
        apply(3.3, -40.0, 5'd16);
        cold = ptat_vref;
        apply(3.3, 125.0, 5'd16);
        hot = ptat_vref;
        expected_current = 0.06 * (1.0 + 98.0 / 300.15) / 60.0e3;
        check_value("PTAT current at 125 C", hot, 0.775 + 45 * 5000.0 * expected_current, 1e-6);
        check_value("PTAT rise from -40 to 125 C", hot - cold, 0.225 * 165.0 / 300.15, 1e-6);
        apply(3.3, -40.0, 5'd16);
        cold = ctat_vref;
        apply(3.3, 125.0, 5'd16);
        check_value("MD fall at 125 C", ctat_vref, 1.0 - 2.0e-3 * 98.0, 1e-6);
        check_value("MD fall from -40 to 125 C", ctat_vref - cold, -2.0e-3 * 165.0, 1e-6);

        // Switch resistance
        $display("alcren_tb: switch resistance");
        apply(3.3, 27.0, 5'd1);
        check_value("code 1 with 500 Ohm switches", switch_vref, 1.080 - 1.0e-6 * (5000.0 - 5000.0 * 500.0 / 5500.0), 1e-6);
        apply(3.3, 27.0, 5'd16);
        check_value("code 16 with 500 Ohm switches", switch_vref, 1.000 + 1.0e-6 * (80.0e3 * 500.0 / 80.5e3), 1e-6);

        // Supply
        $display("alcren_tb: supply");
        apply(3.6, 27.0, 5'd16);
        check_value("core line at 3.6 V", line_vref, 0.775 + 0.035 * $ln(1.003) + 0.225 * 1.003, 1e-6);
        apply(2.4, 27.0, 5'd16);
        check_value("core line at 2.4 V", line_vref, 0.775 + 0.035 * $ln(0.991) + 0.225 * 0.991, 1e-6);
        apply(3.3, 27.0, 5'd16);
        check_value("mirror at 3.3 V", mirror_vref, 1.002693, 2e-6);

        // Default parameters against the extracted top at tt
        $display("alcren_tb: default parameters");
        apply(3.3, 27.0, 5'd16);
        check_value("defaults at code 16, 27 C and 3.3 V", typical_vref, 0.9886, 1e-3);

        // Supply from 0 V
        $display("alcren_tb: supply from 0 V");
        apply(0.0, 27.0, 5'd16);
        check_value("supply at 0 V", ideal_vref, 0.0, 1e-9);
        apply(0.79, 27.0, 5'd16);
        check_value("supply at 0.79 V, core off", ideal_vref, 0.0, 1e-9);
        apply(0.8, 27.0, 5'd16);
        check_value("supply at 0.8 V, headroom", ideal_vref, 0.5, 1e-6);
        apply(1.2, 27.0, 5'd16);
        check_value("supply at 1.2 V, headroom", ideal_vref, 0.9, 1e-6);
        apply(1.5, 27.0, 5'd16);
        check_value("supply at 1.5 V, regulated", ideal_vref, 1.000, 1e-6);
        apply(2.39, 27.0, 5'd16);
        check_value("supply at 2.39 V", ideal_vref, 1.000, 1e-6);
        check_value("core line at 2.39 V", line_vref, 0.775 + 0.035 * $ln(0.991) + 0.225 * 0.991, 1e-6);

        // Finite and rising from 0 to 2.4 V, finite up to 3.6 V
        $display("alcren_tb: supply sweeps from 0 to 3.6 V");
        foreach (sweep_temperatures[t]) begin
            foreach (sweep_codes[c]) begin
                last_ideal = 0.0;
                last_typical = 0.0;
                for (int millivolts = 0; millivolts <= 3600; millivolts += 10) begin
                    supply = millivolts / 1000.0;
                    apply(supply, sweep_temperatures[t], sweep_codes[c]);
                    check_sweep($sformatf("ideal at %.2f V, %0g C, code %0d", supply, temperature, trim),
                        ideal_vref, last_ideal, millivolts <= 2400);
                    check_sweep($sformatf("typical at %.2f V, %0g C, code %0d", supply, temperature, trim),
                        typical_vref, last_typical, millivolts <= 2400);
                    check_sweep($sformatf("PTAT at %.2f V", supply), ptat_vref, 0.0, 0);
                    check_sweep($sformatf("MD fall at %.2f V", supply), ctat_vref, 0.0, 0);
                    check_sweep($sformatf("500 Ohm switches at %.2f V", supply), switch_vref, 0.0, 0);
                    check_sweep($sformatf("core line at %.2f V", supply), line_vref, 0.0, 0);
                    check_sweep($sformatf("mirror at %.2f V", supply), mirror_vref, 0.0, 0);
                    last_ideal = ideal_vref;
                    last_typical = typical_vref;
                end
            end
        end

        // Unknown and out-of-range inputs
        $display("alcren_tb: unknown and out-of-range inputs");
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            trim = 5'd16;
            trim[bit_index] = 1'bx;
            vdd = 3.3;
            temperature = 27.0;
            #1 check_unknown($sformatf("TRIM%0d at X", bit_index), ideal_vref);
            trim[bit_index] = 1'bz;
            #1 check_unknown($sformatf("TRIM%0d at Z", bit_index), ideal_vref);
        end
        apply(-0.01, 27.0, 5'd16);
        check_unknown("supply at -0.01 V", ideal_vref);
        apply(3.61, 27.0, 5'd16);
        check_unknown("supply at 3.61 V", ideal_vref);
        apply($bitstoreal(64'h7ff8_0000_0000_0000), 27.0, 5'd16);
        check_unknown("supply unknown", ideal_vref);
        apply(3.3, -40.5, 5'd16);
        check_unknown("temperature at -40.5 C", ideal_vref);
        apply(3.3, 125.5, 5'd16);
        check_unknown("temperature at 125.5 C", ideal_vref);
        apply(2.4, -40.0, 5'd16);
        check_value("supply at 2.4 V, -40 C", ideal_vref, 1.000, 1e-6);
        apply(3.6, 125.0, 5'd16);
        check_value("supply at 3.6 V, 125 C", ideal_vref, 1.000, 1e-6);

        if (failures > 0)
            $fatal(1, "alcren_tb: %0d of %0d checks failed", failures, checks);
        $display("alcren_tb: all %0d checks passed", checks);
        $finish;
    end
endmodule
