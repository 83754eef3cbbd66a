`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       pd,
    input  logic [4:0] snk_code,
    input  logic [4:0] src_code,
    input  logic       snk_en,
    input  logic       src_en,
    input  logic       ret_vdd,
    input  logic       ret_gnd,
    input  logic       rdo_rst,
    input  logic       rdo_conn,
    input  logic       cmp_strobe,
    output logic       cmp_hi,
    output logic       cmp_lo
);

    localparam real LSB_AMPS = 20e-6;
    localparam real CAPACITANCE = 500e-9;
    localparam real THRESHOLD = 0.050;
    localparam real LATCH_DELAY = 300.0;

    // load resistance plus return switch, seen by a sink pulse with RET grounded
    localparam real SERIES_OHMS = 2.4e3;

    localparam int HEALTHY = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;
    localparam int STUCK_BOTH = 3;

    // capacitor voltage, ELEC side minus RET side
    real voltage = 0.0;
    real current = 0.0;
    real last_time = 0.0;
    // an open lead, where no pulse moves the capacitor
    bit frozen = 1'b0;
    int fault = HEALTHY;

    // latch state after power-up is unknown
    logic held_hi = 1'bx;
    logic held_lo = 1'bx;

    function automatic real drive_current();
        real amps;
        real limit;
        amps = 0.0;
        if (pd !== 1'b0)
            return 0.0;

        // a driver settles into its dummy path until its enable steers the current to ELEC
        if (src_en === 1'b1 && src_code != 5'd0 && ret_gnd === 1'b1 && ret_vdd !== 1'b1)
            amps = amps + src_code * LSB_AMPS;

        // a sink pulse with RET grounded has only the capacitor voltage to drive it
        if (snk_en === 1'b1 && snk_code != 5'd0) begin
            if (ret_vdd === 1'b1 && ret_gnd !== 1'b1) begin
                amps = amps - snk_code * LSB_AMPS;
            end else if (voltage > 0.0) begin
                limit = voltage / SERIES_OHMS;
                amps = amps - ((snk_code * LSB_AMPS < limit) ? snk_code * LSB_AMPS : limit);
            end
        end
        return amps;
    endfunction

    function automatic real present_voltage();
        if (frozen)
            return voltage;
        return voltage + current * ($realtime - last_time) * 1e-9 / CAPACITANCE;
    endfunction

    task automatic integrate();
        voltage = present_voltage();
        last_time = $realtime;
        current = drive_current();
    endtask

    task automatic preset(input real volts);
        integrate();
        voltage = volts;
    endtask

    always @(pd, snk_code, src_code, snk_en, src_en, ret_vdd, ret_gnd, posedge clk)
        integrate();

    // readout and window comparator
    always @(posedge cmp_strobe) begin
        real sensed;
        #1;
        integrate();
        if (rdo_rst === 1'b1 && rdo_conn === 1'b0)
            sensed = 0.0;
        else if (rdo_conn === 1'b1 && rdo_rst === 1'b0)
            sensed = voltage;
        else
            sensed = 1.0;  // a floating readout rails high
        #(LATCH_DELAY);
        held_hi = (sensed > THRESHOLD);
        held_lo = (sensed < -THRESHOLD);
    end

    assign cmp_hi = (fault == STUCK_HIGH || fault == STUCK_BOTH) ? 1'b1
                  : (fault == STUCK_LOW) ? 1'b0 : held_hi;
    assign cmp_lo = (fault == STUCK_LOW || fault == STUCK_BOTH) ? 1'b1
                  : (fault == STUCK_HIGH) ? 1'b0 : held_lo;

endmodule
