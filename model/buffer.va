// ------------------------------------------------------------------------------
// buffer.va    behavioural model of the fully differential buffer
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module nampad_buffer(prot_p, prot_n, outp, outn, g4, vdd, vss);
    inout prot_p, prot_n, outp, outn, g4, vdd, vss;
    electrical prot_p, prot_n, outp, outn, g4, vdd, vss;
    electrical sum_p, sum_n;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------
    // Defaults are the fit at tt_3v30_27c.

    // feedback network
    parameter real input_resistance             = 49.916e3  from (0:inf);  // Ohm
    parameter real feedback_ratio_low           = 1.0039    from (0:inf);  // Rf/Rin, G4 low
    parameter real feedback_ratio_high          = 4.0000    from (0:inf);  // Rf/Rin, G4 high
    parameter real feedback_capacitance_low     = 4.196e-12 from [0:inf);  // F, G4 low
    parameter real feedback_capacitance_high    = 0.999e-12 from [0:inf);  // F, G4 high
    parameter real summing_capacitance          = 3.640e-12 from [0:inf);  // F, each side

    // OTA
    parameter real transconductance             = 3.661e-3  from (0:inf);  // S
    parameter real output_resistance            = 787.0e3   from (0:inf);  // Ohm, each side
    parameter real output_capacitance           = 0.943e-12 from [0:inf);  // F, each side
    parameter real limit_current                = 0.741e-3  from (0:inf);  // A, differential
    parameter real output_compression           = 7.39e-9   from [0:inf);  // A/V^3

    // common mode, supply and range pin
    parameter real output_common_mode           = 1.6553    from (0:inf);  // V at nominal_supply
    parameter real nominal_supply               = 3.3       from (0:inf);  // V
    parameter real common_mode_transconductance = 10e-3     from (0:inf);  // S
    parameter real supply_current               = 0.9828e-3 from [0:inf);  // A
    parameter real supply_half                  = 1.45      from (0:inf);  // V, centre of the turn-on
    parameter real supply_width                 = 0.35      from (0:inf);  // V
    parameter real select_width                 = 0.05      from (0:inf);  // V

    real range_high, feedback_resistance, feedback_capacitance;
    real input_diff, output_diff, output_cm, target_cm, drive;

    analog begin

        // ------------------------------------------------------------------------------
        // Range select
        // ------------------------------------------------------------------------------
        range_high = 0.5 * (1.0 + tanh((V(g4, vss) - 0.5 * V(vdd, vss)) / select_width));
        feedback_resistance = input_resistance
            * (feedback_ratio_low + (feedback_ratio_high - feedback_ratio_low) * range_high);
        feedback_capacitance = feedback_capacitance_low
            + (feedback_capacitance_high - feedback_capacitance_low) * range_high;

        // ------------------------------------------------------------------------------
        // Feedback network
        // ------------------------------------------------------------------------------
        I(prot_p, sum_p) <+ V(prot_p, sum_p) / input_resistance;
        I(prot_n, sum_n) <+ V(prot_n, sum_n) / input_resistance;
        I(sum_p, vss)    <+ ddt(summing_capacitance * V(sum_p, vss));
        I(sum_n, vss)    <+ ddt(summing_capacitance * V(sum_n, vss));

        // each half returns to the opposite output
        I(sum_p, outn) <+ V(sum_p, outn) / feedback_resistance
                          + ddt(feedback_capacitance * V(sum_p, outn));
        I(sum_n, outp) <+ V(sum_n, outp) / feedback_resistance
                          + ddt(feedback_capacitance * V(sum_n, outp));

        // ------------------------------------------------------------------------------
        // OTA
        // ------------------------------------------------------------------------------
        // The input stage limits at limit_current, which also sets the slew
        // rate. Its cubic and the output stage's cubic conductance are fitted
        // from the DC transfer of both ranges, where they load the OTA differently.
        input_diff  = V(sum_p, sum_n);
        output_diff = V(outp, outn);
        output_cm   = 0.5 * (V(outp, vss) + V(outn, vss));
        target_cm   = output_common_mode * V(vdd, vss) / nominal_supply;
        drive = limit_current * tanh(transconductance * input_diff / limit_current)
                - output_compression * output_diff * output_diff * output_diff;

        I(outp, vss) <+ -0.5 * drive + (V(outp, vss) - target_cm) / output_resistance
                        + common_mode_transconductance * (output_cm - target_cm)
                        + ddt(output_capacitance * V(outp, vss));
        I(outn, vss) <+  0.5 * drive + (V(outn, vss) - target_cm) / output_resistance
                        + common_mode_transconductance * (output_cm - target_cm)
                        + ddt(output_capacitance * V(outn, vss));

        // ------------------------------------------------------------------------------
        // Supply
        // ------------------------------------------------------------------------------
        // The bias turns on between about 0.8 and 2 V, so a floating VDD
        // keeps its charge in the tail of a zap. The turn-on is offset to pass
        // through zero at zero supply, because a floating VDD would otherwise
        // start a zap a few hundred millivolts below VSS.
        I(vdd, vss) <+ supply_current
                       * (tanh((V(vdd, vss) - supply_half) / supply_width)
                          + tanh(supply_half / supply_width))
                       / (1.0 + tanh(supply_half / supply_width));
    end
endmodule
