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
    output logic       snk_en,
    output logic       src_en,
    output logic       ret_vdd,
    output logic       ret_gnd,
    output logic       rdo_rst,
    output logic       rdo_conn,
    output logic       cmp_strobe,
    output logic       busy,
    output logic       bal_fail
);

    localparam logic [4:0] PHASE_LAST = 5'd19;
    // two gap cycles: RET falls at the falling edge of the first, once the sink has left ELEC, and
    // the anodic code arrives at the falling edge of the second, once RET is down
    localparam logic [4:0] GAP_LAST = 5'd1;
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

    // outcome of a comparator reading, taken at the falling edge in CHECK_STROBE and READ_DECIDE
    typedef enum logic [2:0] {
        VERDICT_NONE,
        VERDICT_CLEAR,
        VERDICT_FAIL,
        VERDICT_DONE,
        VERDICT_FINISH,
        VERDICT_PULSE
    } verdict_t;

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

    logic awake_next, rdo_rst_next, connect_next;
    logic cmp_strobe_next, busy_next, bal_fail_next;
    logic snk_en_next, src_en_next;
    logic connect;

    verdict_t verdict, verdict_next;
    logic verdict_sink, verdict_sink_next;
    logic pulse_ahead, sink_ahead, source_ahead;
    logic disconnect;
    logic ret_vdd_next;
    logic [4:0] snk_code_next, src_code_next;
    logic [4:0] sink_level, source_level;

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

            GAP: begin
                count_next = count + 5'd1;
                if (count == GAP_LAST) begin
                    state_next = ANODIC;
                    count_next = 5'd0;
                end
            end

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
                if (verdict == VERDICT_CLEAR)
                    state_next = READ_CONNECT;
                else
                    state_next = FAILED;
            end

            READ_RESET: state_next = READ_CONNECT;
            READ_CONNECT: state_next = READ_DECIDE;

            READ_DECIDE: begin
                case (verdict)
                    VERDICT_DONE: begin
                        state_next = SLEEP;
                        recovered_next = 1'b1;
                    end
                    VERDICT_FINISH: begin
                        state_next = BALANCE;
                        finish_next = 2'd2;
                    end
                    VERDICT_PULSE: begin
                        state_next = BALANCE;
                        dir_set_next = 1'b1;
                        dir_sink_next = verdict_sink;
                        confirm_next = 1'b0;
                    end
                    default: state_next = FAILED;
                endcase
            end

            // finish pulses run back to back, then one confirming read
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

    // decision on the held latch outputs
    // It is taken at the falling edge, so that a balance code settles for half a cycle before its
    // pulse. The code and the verdict are loaded from the same reading at that edge, and the rising
    // edge acts on the verdict alone, so the pulse given is always the one whose code was shown.
    always_comb begin
        verdict_next = VERDICT_NONE;
        verdict_sink_next = 1'b0;
        if (state == CHECK_STROBE) begin
            if (cmp_hi || cmp_lo)
                verdict_next = VERDICT_FAIL;
            else
                verdict_next = VERDICT_CLEAR;
        end else if (state == READ_DECIDE) begin
            // A reading on the side opposite the last pulse gives up, in both passes. The limit is
            // checked on outside readings only, so an electrode inside the window never fails.
            if (cmp_hi && cmp_lo) begin
                verdict_next = VERDICT_FAIL;
            end else if (!cmp_hi && !cmp_lo) begin
                if (confirm || pulses == 6'd0) begin
                    verdict_next = VERDICT_DONE;
                end else begin
                    verdict_next = VERDICT_FINISH;
                    verdict_sink_next = dir_sink;
                end
            end else if (dir_set && (cmp_hi != dir_sink)) begin
                verdict_next = VERDICT_FAIL;
            end else if (!recovery && ((cmp_hi && source_only) || (cmp_lo && sink_only))) begin
                verdict_next = VERDICT_FAIL;
            end else if (pulses >= limit) begin
                verdict_next = VERDICT_FAIL;
            end else begin
                verdict_next = VERDICT_PULSE;
                verdict_sink_next = cmp_hi;
            end
        end
    end

    // rising-edge outputs
    // The enables take the registered codes, which equal cath_next and anod_next everywhere but on
    // leaving SLEEP, so that the code inputs stay off the half-cycle paths to the falling edge.
    always_comb begin
        awake_next = (state_next != SLEEP) && (state_next != FAILED);
        busy_next = awake_next;
        bal_fail_next = (state_next == FAILED);
        rdo_rst_next = (state_next == CHECK_RESET) || (state_next == CHECK_STROBE)
                       || (state_next == READ_RESET);
        connect_next = (state_next == READ_CONNECT) || (state_next == READ_DECIDE);
        cmp_strobe_next = (state_next == CHECK_STROBE) || (state_next == READ_DECIDE);

        snk_en_next = ((state_next == CATHODIC) && (cath != 5'd0))
                      || ((state_next == BALANCE) && dir_sink_next);
        src_en_next = ((state_next == ANODIC) && (anod != 5'd0))
                      || ((state_next == BALANCE) && !dir_sink_next);
    end

    // falling-edge outputs
    // A code is loaded half a cycle ahead of its enable and cleared half a cycle after it, so that
    // each driver settles into its dummy path first. In READ_DECIDE the coming pulse is the one of
    // the reading taken at this edge, not of the verdict register.
    always_comb begin
        pulse_ahead = (verdict_next == VERDICT_FINISH) || (verdict_next == VERDICT_PULSE);
        if (state == READ_DECIDE) begin
            sink_ahead = pulse_ahead && verdict_sink_next;
            source_ahead = pulse_ahead && !verdict_sink_next;
        end else begin
            sink_ahead = snk_en_next;
            source_ahead = src_en_next;
        end

        if ((state == READ_DECIDE) || (state == BALANCE)) begin
            sink_level = BALANCE_CODE;
            source_level = BALANCE_CODE;
        end else begin
            sink_level = cath;
            source_level = anod;
        end

        snk_code_next = (snk_en || sink_ahead) ? sink_level : 5'd0;
        src_code_next = (src_en || source_ahead) ? source_level : 5'd0;
        ret_vdd_next = snk_en || sink_ahead;
    end

    // every register clears to zero in reset, so a two-state model that starts at zero
    // and never sees an RSTN edge still powers up in the reset state
    assign pd = !awake;
    assign ret_gnd = !ret_vdd;

    // the readout connects at the rising edge into READ_CONNECT and lets go at the falling edge in
    // READ_DECIDE, before RET can move for a sink pulse
    assign rdo_conn = connect && !disconnect;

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
            snk_en <= 1'b0;
            src_en <= 1'b0;
            rdo_rst <= 1'b0;
            connect <= 1'b0;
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
            snk_en <= snk_en_next;
            src_en <= src_en_next;
            rdo_rst <= rdo_rst_next;
            connect <= connect_next;
            cmp_strobe <= cmp_strobe_next;
            busy <= busy_next;
            bal_fail <= bal_fail_next;
        end
    end

    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            verdict <= VERDICT_NONE;
            verdict_sink <= 1'b0;
            snk_code <= 5'd0;
            src_code <= 5'd0;
            ret_vdd <= 1'b0;
            disconnect <= 1'b0;
        end else begin
            verdict <= verdict_next;
            verdict_sink <= verdict_sink_next;
            snk_code <= snk_code_next;
            src_code <= src_code_next;
            ret_vdd <= ret_vdd_next;
            disconnect <= (state == READ_DECIDE);
        end
    end

endmodule
