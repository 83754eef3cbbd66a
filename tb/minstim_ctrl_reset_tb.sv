`timescale 1ns / 1ps

module minstim_ctrl_reset_tb;

    localparam real PERIOD = 10000.0;

    logic clk = 1'b0;
    logic rstn = 1'b1;
    logic start = 1'b0;
    logic [4:0] code_cath = 5'd0;
    logic [4:0] code_anod = 5'd0;
    logic cmp_hi = 1'b0;
    logic cmp_lo = 1'b0;
    logic pd, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn, cmp_strobe, busy, bal_fail;
    logic [4:0] snk_code, src_code;

    minstim_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    int unknowns = 0;
    int samples = 0;

    task automatic sample();
        logic [19:0] outputs;
        outputs = {pd, snk_code, src_code, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn, cmp_strobe,
                   busy, bal_fail};
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    initial begin
        // the reset is asynchronous, so outputs are sampled before the first clock edge too
        #1 rstn = 1'b0;
        #(PERIOD / 8.0);
        sample();
        @(posedge clk);
        repeat (3) begin
            #(PERIOD / 4.0);
            sample();
            @(posedge clk);
        end

        // registers of both clock edges, a quarter cycle after each
        @(negedge clk);
        rstn = 1'b1;
        repeat (20) begin
            #(PERIOD / 4.0);
            sample();
            @(posedge clk);
            #(PERIOD / 4.0);
            sample();
            @(negedge clk);
        end

        $display("samples = %0d", samples);
        $display("RESULT reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
