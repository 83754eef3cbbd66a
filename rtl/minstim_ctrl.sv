module minstim_ctrl (
    input  logic       clk,
    input  logic       rstn,
    input  logic       start,
    input  logic [4:0] code_cath,
    input  logic [4:0] code_anod,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       pd,
    output logic [4:0] snk_code,
    output logic [4:0] src_code,
    output logic       ret_vdd,
    output logic       ret_gnd,
    output logic       rdo_rst,
    output logic       rdo_conn,
    output logic       cmp_strobe,
    output logic       busy,
    output logic       bal_fail
);

    localparam logic [4:0] PHASE_LAST = 5'd19;
    localparam logic [4:0] BALANCE_CODE = 5'd20;
    localparam logic [5:0] RECOVERY_LIMIT = 6'd40;

    typedef enum logic [3:0] {
        SLEEP,
        WAKE,
        CATHODIC,
        GAP,
        ANODIC,
        CHECK_RESET,
        CHECK_STROBE,
        READ_RESET,
        READ_CONNECT,
        READ_DECIDE,
        BALANCE,
        FAILED
    } state_t;

    state_t state, state_next;
    logic [4:0] count, count_next;
    logic [4:0] cath, cath_next;
    logic [4:0] anod, anod_next;
    logic recovered, recovered_next;
    logic recovery;
    logic awake;
    logic dir_set, dir_set_next;
    logic dir_sink, dir_sink_next;
    logic [5:0] pulses, pulses_next;
    logic [1:0] finish, finish_next;
    logic confirm, confirm_next;
    logic [1:0] start_sync;
    logic start_last;
    logic start_rise;

    logic awake_next, ret_vdd_next, rdo_rst_next, rdo_conn_next;
    logic cmp_strobe_next, busy_next, bal_fail_next;
    logic [4:0] snk_code_next, src_code_next;

    // pulse limit and allowed polarity
    logic [5:0] difference, limit;
    logic source_only, sink_only;

    assign recovery = !recovered;

    // START comes from another clock domain, and only its rising edge counts
    assign start_rise = start_sync[1] && !start_last;

    always_comb begin
        if (cath >= anod)
            difference = {1'b0, cath} - {1'b0, anod};
        else
            difference = {1'b0, anod} - {1'b0, cath};
        limit = recovery ? RECOVERY_LIMIT : difference + 6'd4;
        source_only = (cath >= anod) && (difference >= 6'd2);
        sink_only = (anod > cath) && (difference >= 6'd2);
    end

    // sequence
    always_comb begin
        state_next = state;
        count_next = count;
        cath_next = cath;
        anod_next = anod;
        recovered_next = recovered;
        dir_set_next = dir_set;
        dir_sink_next = dir_sink;
        pulses_next = pulses;
        finish_next = finish;
        confirm_next = confirm;

        case (state)
            SLEEP: begin
                if (recovery) begin
                    state_next = WAKE;
                end else if (start_rise) begin
                    state_next = WAKE;
                    cath_next = code_cath;
                    anod_next = code_anod;
                end
            end

            WAKE: begin
                if (recovery)
                    state_next = CHECK_RESET;
                else
                    state_next = CATHODIC;
                count_next = 5'd0;
                dir_set_next = 1'b0;
                dir_sink_next = 1'b0;
                pulses_next = 6'd0;
                finish_next = 2'd0;
                confirm_next = 1'b0;
            end

            CATHODIC: begin
                count_next = count + 5'd1;
                if (count == PHASE_LAST) begin
                    state_next = GAP;
                    count_next = 5'd0;
                end
            end

            GAP: state_next = ANODIC;

            ANODIC: begin
                count_next = count + 5'd1;
                if (count == PHASE_LAST) begin
                    state_next = READ_RESET;
                    count_next = 5'd0;
                end
            end

            // a latch set while the readout input is grounded is stuck
            CHECK_RESET: state_next = CHECK_STROBE;
            CHECK_STROBE: begin
                if (cmp_hi || cmp_lo)
                    state_next = FAILED;
                else
                    state_next = READ_CONNECT;
            end

            READ_RESET: state_next = READ_CONNECT;
            READ_CONNECT: state_next = READ_DECIDE;

            // a reading on the side opposite the last pulse gives up, in both passes
            READ_DECIDE: begin
                if (cmp_hi && cmp_lo) begin
                    state_next = FAILED;
                end else if (!cmp_hi && !cmp_lo) begin
                    if (confirm || pulses == 6'd0) begin
                        state_next = SLEEP;
                        recovered_next = 1'b1;
                    end else begin
                        state_next = BALANCE;
                        finish_next = 2'd2;
                    end
                end else if (dir_set && (cmp_hi != dir_sink)) begin
                    state_next = FAILED;
                end else if (!recovery && ((cmp_hi && source_only) || (cmp_lo && sink_only))) begin
                    state_next = FAILED;
                end else if (pulses >= limit) begin
                    state_next = FAILED;
                end else begin
                    state_next = BALANCE;
                    dir_set_next = 1'b1;
                    dir_sink_next = cmp_hi;
                    confirm_next = 1'b0;
                end
            end

            // finish pulses run back to back, then one confirming read. The limit is checked
            // on outside readings only, so an electrode inside the window never fails.
            BALANCE: begin
                pulses_next = pulses + 6'd1;
                state_next = READ_RESET;
                if (finish == 2'd2) begin
                    finish_next = 2'd1;
                    state_next = BALANCE;
                end else if (finish == 2'd1) begin
                    finish_next = 2'd0;
                    confirm_next = 1'b1;
                end
            end

            FAILED: state_next = FAILED;

            default: state_next = FAILED;
        endcase
    end

    // output decode
    always_comb begin
        awake_next = (state_next != SLEEP) && (state_next != FAILED);
        busy_next = awake_next;
        bal_fail_next = (state_next == FAILED);
        rdo_rst_next = (state_next == CHECK_RESET) || (state_next == CHECK_STROBE)
                       || (state_next == READ_RESET);
        rdo_conn_next = (state_next == READ_CONNECT) || (state_next == READ_DECIDE);
        cmp_strobe_next = (state_next == CHECK_STROBE) || (state_next == READ_DECIDE);

        snk_code_next = 5'd0;
        src_code_next = 5'd0;
        ret_vdd_next = 1'b0;
        if (state_next == CATHODIC) begin
            snk_code_next = cath_next;
            ret_vdd_next = (cath_next != 5'd0);
        end else if (state_next == ANODIC) begin
            src_code_next = anod_next;
        end else if (state_next == BALANCE) begin
            if (dir_sink_next) begin
                snk_code_next = BALANCE_CODE;
                ret_vdd_next = 1'b1;
            end else begin
                src_code_next = BALANCE_CODE;
            end
        end
    end

    // every register clears to zero in reset, so a two-state model that starts at zero
    // and never sees an RSTN edge still powers up in the reset state
    assign pd = !awake;
    assign ret_gnd = !ret_vdd;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            state <= SLEEP;
            count <= 5'd0;
            cath <= 5'd0;
            anod <= 5'd0;
            recovered <= 1'b0;
            dir_set <= 1'b0;
            dir_sink <= 1'b0;
            pulses <= 6'd0;
            finish <= 2'd0;
            confirm <= 1'b0;
            start_sync <= 2'b00;
            start_last <= 1'b0;

            awake <= 1'b0;
            snk_code <= 5'd0;
            src_code <= 5'd0;
            ret_vdd <= 1'b0;
            rdo_rst <= 1'b0;
            rdo_conn <= 1'b0;
            cmp_strobe <= 1'b0;
            busy <= 1'b0;
            bal_fail <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            cath <= cath_next;
            anod <= anod_next;
            recovered <= recovered_next;
            dir_set <= dir_set_next;
            dir_sink <= dir_sink_next;
            pulses <= pulses_next;
            finish <= finish_next;
            confirm <= confirm_next;
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];

            awake <= awake_next;
            snk_code <= snk_code_next;
            src_code <= src_code_next;
            ret_vdd <= ret_vdd_next;
            rdo_rst <= rdo_rst_next;
            rdo_conn <= rdo_conn_next;
            cmp_strobe <= cmp_strobe_next;
            busy <= busy_next;
            bal_fail <= bal_fail_next;
        end
    end

endmodule
