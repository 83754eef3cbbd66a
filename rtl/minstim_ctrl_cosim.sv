// one vector each way because the generated d_cosim wrapper reorders ports
module minstim_ctrl_cosim (
    input  logic [14:0] in_bus,
    output logic [19:0] out_bus
);

    logic pd, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn, cmp_strobe, busy, bal_fail;
    logic [4:0] snk_code, src_code;

    minstim_ctrl core (
        .clk       (in_bus[14]),
        .rstn      (in_bus[13]),
        .start     (in_bus[12]),
        .cmp_hi    (in_bus[11]),
        .cmp_lo    (in_bus[10]),
        .code_cath (in_bus[9:5]),
        .code_anod (in_bus[4:0]),
        .pd        (pd),
        .snk_code  (snk_code),
        .src_code  (src_code),
        .snk_en    (snk_en),
        .src_en    (src_en),
        .ret_vdd   (ret_vdd),
        .ret_gnd   (ret_gnd),
        .rdo_rst   (rdo_rst),
        .rdo_conn  (rdo_conn),
        .cmp_strobe(cmp_strobe),
        .busy      (busy),
        .bal_fail  (bal_fail)
    );

    assign out_bus = {pd, snk_code, src_code, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn,
                      cmp_strobe, busy, bal_fail};

endmodule
