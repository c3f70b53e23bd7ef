// ------------------------------------------------------------------------------
// ribtankdriver.va  gain and AM-AM model between 50 ohm ports
// ------------------------------------------------------------------------------

`include "disciplines.vams"

module ribtankdriver_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;

    // ports
    parameter real input_resistance     = 50.0 from (0:inf);
    parameter real output_resistance    = 50.0 from (0:inf);
    parameter real reference_resistance = 50.0 from (0:inf);

    // small-signal transducer gain |S21| between reference_resistance ports
    parameter real gain_db              = 24.0;

    // Rapp saturation of the open-circuit output source, peak volts
    parameter real saturation_voltage   = 4.0 from (0:inf);

    // Rapp smoothness: 0.5 is soft, large values approach a clipper
    parameter real knee                 = 1.0 from [0.5:inf);

    real source_gain;
    real drive;
    real source;

    analog begin
        // open-circuit gain that gives |S21| = gain_db between the ports
        source_gain = pow(10.0, gain_db / 20.0)
                      * (input_resistance + reference_resistance)
                      * (output_resistance + reference_resistance)
                      / (2.0 * input_resistance * reference_resistance);

        // memoryless Rapp compression of the output source
        drive  = source_gain * V(rfin, vss);
        source = drive / pow(1.0 + pow(abs(drive) / saturation_voltage, 2.0 * knee),
                             0.5 / knee);

        I(rfin, vss)  <+ V(rfin, vss) / input_resistance;
        I(rfout, vss) <+ (V(rfout, vss) - source) / output_resistance;
    end
endmodule
