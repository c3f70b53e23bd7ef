// ------------------------------------------------------------------------------
// ribtankdriver.va  driver and cascode stages, gain and AM-AM tables
// ------------------------------------------------------------------------------

`include "disciplines.vams"

module ribtankdriver_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical inter;

    // ports
    parameter real reference_resistance     = 50.0  from (0:inf);
    parameter real input_resistance         = 50.0  from (0:inf);
    parameter real output_resistance        = 50.0  from (0:inf);

    // driver: available gain from a reference_resistance source
    parameter real driver_gain_db           = 2.0;
    parameter real driver_output_resistance = 250.0 from (0:inf);

    // cascode: gain from the driver's available power into
    // reference_resistance
    parameter real cascode_input_resistance = 60.0  from (0:inf);
    parameter real cascode_gain_db          = 18.0;

    // AM-AM tables of the open-circuit sources, peak volts, linear by default
    parameter real driver_drive1   = 0.15 from (0:inf);
    parameter real driver_drive2   = 0.30 from (0:inf);
    parameter real driver_drive3   = 0.45 from (0:inf);
    parameter real driver_drive4   = 0.60 from (0:inf);
    parameter real driver_drive5   = 0.75 from (0:inf);
    parameter real driver_drive6   = 0.90 from (0:inf);
    parameter real driver_drive7   = 1.05 from (0:inf);
    parameter real driver_drive8   = 1.20 from (0:inf);
    parameter real driver_drive9   = 1.35 from (0:inf);
    parameter real driver_drive10  = 1.50 from (0:inf);
    parameter real driver_drive11  = 1.65 from (0:inf);
    parameter real driver_drive12  = 1.80 from (0:inf);
    parameter real driver_source1  = 0.15 from [0:inf);
    parameter real driver_source2  = 0.30 from [0:inf);
    parameter real driver_source3  = 0.45 from [0:inf);
    parameter real driver_source4  = 0.60 from [0:inf);
    parameter real driver_source5  = 0.75 from [0:inf);
    parameter real driver_source6  = 0.90 from [0:inf);
    parameter real driver_source7  = 1.05 from [0:inf);
    parameter real driver_source8  = 1.20 from [0:inf);
    parameter real driver_source9  = 1.35 from [0:inf);
    parameter real driver_source10 = 1.50 from [0:inf);
    parameter real driver_source11 = 1.65 from [0:inf);
    parameter real driver_source12 = 1.80 from [0:inf);

    parameter real cascode_drive1   = 0.35 from (0:inf);
    parameter real cascode_drive2   = 0.70 from (0:inf);
    parameter real cascode_drive3   = 1.05 from (0:inf);
    parameter real cascode_drive4   = 1.40 from (0:inf);
    parameter real cascode_drive5   = 1.75 from (0:inf);
    parameter real cascode_drive6   = 2.10 from (0:inf);
    parameter real cascode_drive7   = 2.45 from (0:inf);
    parameter real cascode_drive8   = 2.80 from (0:inf);
    parameter real cascode_drive9   = 3.15 from (0:inf);
    parameter real cascode_drive10  = 3.50 from (0:inf);
    parameter real cascode_drive11  = 3.85 from (0:inf);
    parameter real cascode_drive12  = 4.20 from (0:inf);
    parameter real cascode_source1  = 0.35 from [0:inf);
    parameter real cascode_source2  = 0.70 from [0:inf);
    parameter real cascode_source3  = 1.05 from [0:inf);
    parameter real cascode_source4  = 1.40 from [0:inf);
    parameter real cascode_source5  = 1.75 from [0:inf);
    parameter real cascode_source6  = 2.10 from [0:inf);
    parameter real cascode_source7  = 2.45 from [0:inf);
    parameter real cascode_source8  = 2.80 from [0:inf);
    parameter real cascode_source9  = 3.15 from [0:inf);
    parameter real cascode_source10 = 3.50 from [0:inf);
    parameter real cascode_source11 = 3.85 from [0:inf);
    parameter real cascode_source12 = 4.20 from [0:inf);

    real driver_voltage_gain;
    real cascode_voltage_gain;
    real driver_source;
    real cascode_source;

    // odd, piecewise linear through the origin and the knots, with the last
    // segment's slope beyond the last knot
    analog function real amam;
        input drive, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12,
              s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12;
        real drive, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12,
             s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12;
        real magnitude, level;
        begin
            magnitude = abs(drive);
            if (magnitude < d1)
                level = s1 * magnitude / d1;
            else if (magnitude < d2)
                level = s1 + (s2 - s1) * (magnitude - d1) / (d2 - d1);
            else if (magnitude < d3)
                level = s2 + (s3 - s2) * (magnitude - d2) / (d3 - d2);
            else if (magnitude < d4)
                level = s3 + (s4 - s3) * (magnitude - d3) / (d4 - d3);
            else if (magnitude < d5)
                level = s4 + (s5 - s4) * (magnitude - d4) / (d5 - d4);
            else if (magnitude < d6)
                level = s5 + (s6 - s5) * (magnitude - d5) / (d6 - d5);
            else if (magnitude < d7)
                level = s6 + (s7 - s6) * (magnitude - d6) / (d7 - d6);
            else if (magnitude < d8)
                level = s7 + (s8 - s7) * (magnitude - d7) / (d8 - d7);
            else if (magnitude < d9)
                level = s8 + (s9 - s8) * (magnitude - d8) / (d9 - d8);
            else if (magnitude < d10)
                level = s9 + (s10 - s9) * (magnitude - d9) / (d10 - d9);
            else if (magnitude < d11)
                level = s10 + (s11 - s10) * (magnitude - d10) / (d11 - d10);
            else
                level = s11 + (s12 - s11) * (magnitude - d11) / (d12 - d11);
            amam = drive < 0.0 ? -level : level;
        end
    endfunction

    analog begin
        // open-circuit voltage gains behind the stage resistances
        driver_voltage_gain  = sqrt(pow(10.0, driver_gain_db / 10.0)
                                    * driver_output_resistance / reference_resistance)
                               * (input_resistance + reference_resistance) / input_resistance;
        cascode_voltage_gain = sqrt(pow(10.0, cascode_gain_db / 10.0)
                                    / (4.0 * driver_output_resistance * reference_resistance))
                               * (driver_output_resistance + cascode_input_resistance)
                               * (output_resistance + reference_resistance)
                               / cascode_input_resistance;

        // driver into the cascode's input resistance, cascode into the load
        driver_source  = amam(driver_voltage_gain * V(rfin, vss),
                              driver_drive1, driver_drive2, driver_drive3, driver_drive4,
                              driver_drive5, driver_drive6, driver_drive7, driver_drive8,
                              driver_drive9, driver_drive10, driver_drive11, driver_drive12,
                              driver_source1, driver_source2, driver_source3, driver_source4,
                              driver_source5, driver_source6, driver_source7, driver_source8,
                              driver_source9, driver_source10, driver_source11, driver_source12);
        cascode_source = amam(cascode_voltage_gain * V(inter, vss),
                              cascode_drive1, cascode_drive2, cascode_drive3, cascode_drive4,
                              cascode_drive5, cascode_drive6, cascode_drive7, cascode_drive8,
                              cascode_drive9, cascode_drive10, cascode_drive11, cascode_drive12,
                              cascode_source1, cascode_source2, cascode_source3, cascode_source4,
                              cascode_source5, cascode_source6, cascode_source7, cascode_source8,
                              cascode_source9, cascode_source10, cascode_source11, cascode_source12);

        I(rfin, vss)  <+ V(rfin, vss) / input_resistance;
        I(inter, vss) <+ (V(inter, vss) - driver_source) / driver_output_resistance
                         + V(inter, vss) / cascode_input_resistance;
        I(rfout, vss) <+ (V(rfout, vss) - cascode_source) / output_resistance;
    end
endmodule
