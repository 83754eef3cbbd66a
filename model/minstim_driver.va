`include "disciplines.vams"
`include "constants.vams"

module minstim_driver(elec, sink_enable, source_enable, vdd, vdig, ibias, gnd);
    inout elec, vdd, vdig, ibias, gnd;
    input sink_enable, source_enable;
    electrical elec, sink_enable, source_enable, vdd, vdig, ibias, gnd;

    // codes
    (*type="instance"*) parameter integer code_sink = 0 from [0:31];
    (*type="instance"*) parameter integer code_source = 0 from [0:31];

    // current steps
    parameter real lsb_sink = 20e-6 from [0:inf);
    parameter real lsb_source = 20e-6 from [0:inf);
    parameter real sink_error0 = 0 from (-1:inf);
    parameter real sink_error1 = 0 from (-1:inf);
    parameter real sink_error2 = 0 from (-1:inf);
    parameter real sink_error3 = 0 from (-1:inf);
    parameter real sink_error4 = 0 from (-1:inf);
    parameter real source_error0 = 0 from (-1:inf);
    parameter real source_error1 = 0 from (-1:inf);
    parameter real source_error2 = 0 from (-1:inf);
    parameter real source_error3 = 0 from (-1:inf);
    parameter real source_error4 = 0 from (-1:inf);

    // headroom
    parameter real unit_drop_sink = 0.1 from (0:inf);
    parameter real unit_drop_source = 0.1 from (0:inf);
    parameter real cascode_resistance_sink = 50 from [0:inf);
    parameter real cascode_resistance_source = 50 from [0:inf);
    parameter real sharpness_sink = 10 from [1:inf);
    parameter real sharpness_source = 10 from [1:inf);
    parameter real sharpness_slope_sink = 0;
    parameter real sharpness_slope_source = 0;

    // quiescent current
    parameter real iq_vdd = 200e-6;
    parameter real iq_vdd_slope = 0;
    parameter real iq_vdd_at = 2.5 from (0:inf);
    parameter real iq_vdig = 0;
    parameter real iq_ibias = 10e-6;

    real weight_sink, weight_source, set_sink, set_source;
    real knee_sink, knee_source, exponent_sink, exponent_source, headroom_sink, headroom_source;
    real steer_sink, steer_source;

    // smooth minimum of 1 and the drop over the knee, odd in the drop
    analog function real headroom;
        input ratio, sharpness;
        real ratio, sharpness;
        begin
            if (abs(ratio) > 1)
                headroom = (ratio > 0 ? 1 : -1) / pow(1 + pow(abs(ratio), -sharpness), 1 / sharpness);
            else
                headroom = ratio / pow(1 + pow(abs(ratio), sharpness), 1 / sharpness);
        end
    endfunction

    analog begin
        // binary weights with each bit's own error
        weight_sink = (code_sink % 2) * (1 + sink_error0)
            + 2 * ((code_sink / 2) % 2) * (1 + sink_error1)
            + 4 * ((code_sink / 4) % 2) * (1 + sink_error2)
            + 8 * ((code_sink / 8) % 2) * (1 + sink_error3)
            + 16 * ((code_sink / 16) % 2) * (1 + sink_error4);
        weight_source = (code_source % 2) * (1 + source_error0)
            + 2 * ((code_source / 2) % 2) * (1 + source_error1)
            + 4 * ((code_source / 4) % 2) * (1 + source_error2)
            + 8 * ((code_source / 8) % 2) * (1 + source_error3)
            + 16 * ((code_source / 16) % 2) * (1 + source_error4);
        set_sink = lsb_sink * weight_sink;
        set_source = lsb_source * weight_source;

        // the servo holds the set current down to the knee. Below it the units and the cascode,
        // its gate at the rail, act as a resistance and the current follows the drop. The knee
        // and its sharpness both grow with the set current.
        knee_sink = unit_drop_sink + set_sink * cascode_resistance_sink;
        knee_source = unit_drop_source + set_source * cascode_resistance_source;
        exponent_sink = sharpness_sink + set_sink * sharpness_slope_sink;
        exponent_source = sharpness_source + set_source * sharpness_slope_source;
        headroom_sink = headroom(V(elec, gnd) / knee_sink, exponent_sink);
        headroom_source = headroom(V(vdd, elec) / knee_source, exponent_source);

        // an enable at half vdig steers the set current from the dummy path to elec. The dummy
        // path leads to the opposite rail, so both sides draw it from vdd to gnd.
        steer_sink = 0.5 + 0.5 * tanh((V(sink_enable, gnd) - 0.5 * V(vdig, gnd)) / 0.05);
        steer_source = 0.5 + 0.5 * tanh((V(source_enable, gnd) - 0.5 * V(vdig, gnd)) / 0.05);

        I(elec, gnd) <+ steer_sink * set_sink * headroom_sink;
        I(vdd, elec) <+ steer_source * set_source * headroom_source;
        I(vdd, gnd) <+ (1 - steer_sink) * set_sink + (1 - steer_source) * set_source;

        I(vdd, gnd) <+ iq_vdd + iq_vdd_slope * (V(vdd, gnd) - iq_vdd_at);
        I(vdig, gnd) <+ iq_vdig;
        I(ibias, gnd) <+ iq_ibias;
    end
endmodule
