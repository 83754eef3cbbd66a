`timescale 1ns / 1ps

module minstim_ctrl_tb;

    localparam real PERIOD = 10000.0;
    localparam real MILLIVOLT = 1e-3;
    // a driver needs its code this long before and after its ELEC enable
    localparam real SETTLE = 2000.0;
    localparam int PHASE_CYCLES = 20;
    localparam int GAP_CYCLES = 2;
    localparam int RUN_LIMIT = 400;
    // START passes two synchroniser flops and an edge flop
    localparam int START_CYCLES = 3;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic start = 1'b0;
    logic [4:0] code_cath = 5'd0;
    logic [4:0] code_anod = 5'd0;
    logic cmp_hi, cmp_lo;
    logic pd, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn, cmp_strobe, busy, bal_fail;
    logic [4:0] snk_code, src_code;

    minstim_ctrl dut (.*);

    channel_model channel (
        .clk       (clk),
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
        .cmp_hi    (cmp_hi),
        .cmp_lo    (cmp_lo)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;
    string case_name = "start-up";

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f us [%s] %s", $realtime / 1000.0, case_name, message);
        end
    endtask

    // trace of the active cycles, sampled a quarter cycle after each rising edge
    //   . quiet   - sink enabled   + source enabled   r readout reset   c readout connected
    //   I H L B   reading at a strobe with the readout connected (inside, high, low, both)
    //   i h l b   the same with the readout in reset
    //   D done   F balancing failed   R reset
    string trace = "";
    // width of each ELEC pulse in us, signed as in the trace
    string widths = "";
    int disturb_at = -1;
    real disturb_volts = 0.0;
    int allowed_cath = 0;
    int allowed_anod = 0;

    logic last_pd = 1'b1;
    logic last_rst = 1'b0, last_conn = 1'b0, last_strobe = 1'b0;
    logic earlier_rst = 1'b0;

    function automatic string reading(input logic high, input logic low, input bit in_reset);
        case ({high, low})
            2'b00: return in_reset ? "i" : "I";
            2'b10: return in_reset ? "h" : "H";
            2'b01: return in_reset ? "l" : "L";
            2'b11: return in_reset ? "b" : "B";
            default: return "?";
        endcase
    endfunction

    function automatic string repeated(input string text, input int count);
        string result = "";
        for (int i = 0; i < count; i++)
            result = {result, text};
        return result;
    endfunction

    // the pulse widths that a trace implies: each run of - or + is one pulse at ELEC
    function automatic string trace_widths(input string text);
        string result = "";
        int run = 0;
        for (int i = 0; i < text.len(); i++) begin
            run++;
            if ((text[i] == "-" || text[i] == "+") && (i + 1 == text.len() || text[i + 1] != text[i]))
                result = {result, $sformatf("%s%0.3f ", text.substr(i, i), run * 10.0)};
            if (i + 1 == text.len() || text[i + 1] != text[i])
                run = 0;
        end
        return result;
    endfunction

    task automatic clear_trace();
        trace = "";
        widths = "";
    endtask

    // output rules, checked after every change of an output
    bit active_since_strobe = 1'b0;

    always @(pd, snk_code, src_code, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn, cmp_strobe,
             busy, bal_fail) begin
        #1;
        if (rstn === 1'b1) begin
            check((^{pd, snk_code, src_code, snk_en, src_en, ret_vdd, ret_gnd, rdo_rst, rdo_conn,
                     cmp_strobe, busy, bal_fail}) !== 1'bx, "output unknown");
            check(!(snk_code != 5'd0 && src_code != 5'd0), "sink and source both selected");
            check(!(snk_en === 1'b1 && src_en === 1'b1), "sink and source both enabled");
            if (snk_en === 1'b1)
                check(snk_code != 5'd0, "sink enabled without a code");
            if (src_en === 1'b1)
                check(src_code != 5'd0, "source enabled without a code");
            if (snk_code != 5'd0)
                check(ret_vdd === 1'b1 && ret_gnd === 1'b0,
                      $sformatf("sink code %0d with RET not tied to VDD", snk_code));
            else
                check(ret_gnd === 1'b1 && ret_vdd === 1'b0, "RET not grounded without a sink code");
            if (snk_code != 5'd0)
                check(snk_code == 5'd20 || snk_code == allowed_cath,
                      $sformatf("unexpected sink code %0d", snk_code));
            if (src_code != 5'd0)
                check(src_code == 5'd20 || src_code == allowed_anod,
                      $sformatf("unexpected source code %0d", src_code));
            if (rdo_conn === 1'b1)
                check(snk_code == 5'd0 && src_code == 5'd0 && ret_gnd === 1'b1,
                      "readout connected with a code or RET not grounded");
            if (rdo_rst === 1'b1 || rdo_conn === 1'b1)
                check(snk_en === 1'b0 && src_en === 1'b0, "measurement with ELEC enabled");
            check(!(rdo_rst === 1'b1 && rdo_conn === 1'b1), "readout reset and connected at once");
            check(busy === !pd, "busy is not the complement of pd");
            if (pd === 1'b1)
                check(snk_code == 5'd0 && src_code == 5'd0 && snk_en === 1'b0 && src_en === 1'b0
                      && ret_gnd === 1'b1 && rdo_rst === 1'b0 && rdo_conn === 1'b0 && cmp_strobe === 1'b0,
                      "activity while powered down");
            if (bal_fail === 1'b1)
                check(pd === 1'b1, "BAL_FAIL without pd");
        end
        if (snk_code != 5'd0 || src_code != 5'd0 || snk_en === 1'b1 || src_en === 1'b1)
            active_since_strobe = 1'b1;
    end

    // edge timing of the codes, the enables, RET and the readout
    realtime clock_edge = 0.0;
    realtime sink_code_time = 0.0, source_code_time = 0.0, ret_time = 0.0;
    realtime sink_rise = 0.0, sink_fall = 0.0, source_rise = 0.0, source_fall = 0.0;
    logic [4:0] last_sink_code = 5'd0, last_source_code = 5'd0;
    int arrivals = 0;

    always @(clk)
        clock_edge = $realtime;

    function automatic bit at_edge(input logic level);
        return clk === level && clock_edge == $realtime;
    endfunction

    always @(snk_code) begin
        if (rstn === 1'b1) begin
            check(at_edge(1'b0), "sink code changed away from a falling edge");
            check(snk_en !== 1'b1, "sink code changed with the sink enabled");
            check(snk_code == 5'd0 || last_sink_code == 5'd0, "sink code changed between two levels");
            if (snk_code == 5'd0) begin
                check(sink_rise > sink_code_time, "sink code removed without a pulse");
                check($realtime - sink_fall >= SETTLE && $realtime - sink_fall <= PERIOD,
                      $sformatf("sink code removed %0.1f us after its enable fell", ($realtime - sink_fall) / 1000.0));
            end
        end
        if (snk_code != 5'd0 && last_sink_code == 5'd0)
            arrivals++;
        last_sink_code = snk_code;
        sink_code_time = $realtime;
    end

    always @(src_code) begin
        if (rstn === 1'b1) begin
            check(at_edge(1'b0), "source code changed away from a falling edge");
            check(src_en !== 1'b1, "source code changed with the source enabled");
            check(src_code == 5'd0 || last_source_code == 5'd0, "source code changed between two levels");
            if (src_code == 5'd0) begin
                check(source_rise > source_code_time, "source code removed without a pulse");
                check($realtime - source_fall >= SETTLE && $realtime - source_fall <= PERIOD,
                      $sformatf("source code removed %0.1f us after its enable fell", ($realtime - source_fall) / 1000.0));
            end
        end
        if (src_code != 5'd0 && last_source_code == 5'd0)
            arrivals++;
        last_source_code = src_code;
        source_code_time = $realtime;
    end

    // the source's dummy path pulls its split node down, so a source code may only arrive once RET is
    // down, or the electrode, still high with RET, forward-biases the ELEC cascode's well; read 1 ns
    // after the code, so that a RET edge at the same instant has been seen
    logic source_shown;
    assign source_shown = (src_code != 5'd0);
    always @(posedge source_shown) begin
        #1;
        if (rstn === 1'b1)
            check(ret_vdd === 1'b0 && $realtime - 1.0 - ret_time >= SETTLE,
                  $sformatf("source code arrived %0.1f us after RET switched",
                            ($realtime - 1.0 - ret_time) / 1000.0));
    end

    always @(ret_vdd) begin
        if (rstn === 1'b1) begin
            check(at_edge(1'b0), "RET switched away from a falling edge");
            check(snk_en !== 1'b1 && src_en !== 1'b1, "RET switched with an enable high");
        end
        ret_time = $realtime;
    end

    always @(posedge snk_en) begin
        check(rstn === 1'b1, "sink enabled in reset");
        check(at_edge(1'b1), "sink enabled away from a rising edge");
        check(snk_code != 5'd0 && $realtime - sink_code_time >= SETTLE && $realtime - sink_code_time <= PERIOD,
              $sformatf("sink enabled %0.1f us after its code %0d arrived",
                        ($realtime - sink_code_time) / 1000.0, snk_code));
        check($realtime - ret_time >= SETTLE, "sink enabled less than 2 us after RET switched");
        sink_rise = $realtime;
    end

    always @(negedge snk_en) begin
        if (rstn === 1'b1) begin
            check(at_edge(1'b1), "sink enable fell away from a rising edge");
            widths = {widths, $sformatf("-%0.3f ", ($realtime - sink_rise) / 1000.0)};
        end
        sink_fall = $realtime;
    end

    always @(posedge src_en) begin
        check(rstn === 1'b1, "source enabled in reset");
        check(at_edge(1'b1), "source enabled away from a rising edge");
        check(src_code != 5'd0 && $realtime - source_code_time >= SETTLE && $realtime - source_code_time <= PERIOD,
              $sformatf("source enabled %0.1f us after its code %0d arrived",
                        ($realtime - source_code_time) / 1000.0, src_code));
        check($realtime - ret_time >= SETTLE, "source enabled less than 2 us after RET switched");
        source_rise = $realtime;
    end

    always @(negedge src_en) begin
        if (rstn === 1'b1) begin
            check(at_edge(1'b1), "source enable fell away from a rising edge");
            widths = {widths, $sformatf("+%0.3f ", ($realtime - source_rise) / 1000.0)};
        end
        source_fall = $realtime;
    end

    // the readout lets go at the falling edge in READ_DECIDE, under the strobe
    always @(rdo_conn) begin
        if (rstn === 1'b1) begin
            if (rdo_conn === 1'b1)
                check(at_edge(1'b1) && cmp_strobe === 1'b0, "readout connected away from a rising edge");
            else
                check(at_edge(1'b0) && cmp_strobe === 1'b1, "readout released away from a falling edge under the strobe");
        end
    end

    // a decision to stop or to give up shows no code
    always @(posedge pd) begin
        if (rstn === 1'b1)
            check(!active_since_strobe, "code or enable after the reading that ended the run");
    end

    // once a cycle
    always @(posedge clk) begin
        #(PERIOD / 4.0);
        if (rstn === 1'b1 && cmp_strobe === 1'b1) begin
            check(last_strobe === 1'b0, "strobe longer than one cycle");
            check(rdo_rst === last_rst && rdo_conn === last_conn, "readout changed under the strobe");
        end

        // trace
        if (pd === 1'b0) begin
            if (snk_en === 1'b1)
                trace = {trace, "-"};
            else if (src_en === 1'b1)
                trace = {trace, "+"};
            else if (cmp_strobe === 1'b1)
                trace = {trace, reading(cmp_hi, cmp_lo, rdo_rst === 1'b1)};
            else if (rdo_rst === 1'b1)
                trace = {trace, "r"};
            else if (rdo_conn === 1'b1)
                trace = {trace, "c"};
            else
                trace = {trace, "."};
        end else if (last_pd === 1'b0) begin
            if (rstn !== 1'b1)
                trace = {trace, "R"};
            else if (bal_fail === 1'b1)
                trace = {trace, "F"};
            else
                trace = {trace, "D"};
        end

        // a disturbance lands once the trace reaches a set length
        if (trace.len() == disturb_at) begin
            channel.preset(channel.present_voltage() + disturb_volts);
            disturb_at = -1;
        end

        last_pd = pd;
        earlier_rst = last_rst;
        last_rst = rdo_rst;
        last_conn = rdo_conn;
        last_strobe = cmp_strobe;
    end

    // strobe order, and latch outputs overwritten after a chosen strobe
    int strobes = 0;
    int overwrite_at = -1;
    bit overwrite_early = 1'b0;
    logic [1:0] early_reading, late_reading;

    always @(posedge cmp_strobe) begin
        #1;
        active_since_strobe = 1'b0;
        check(pd === 1'b0, "strobe while powered down");
        if (rdo_conn === 1'b1)
            check(last_conn === 1'b1 && last_rst === 1'b0 && earlier_rst === 1'b1,
                  "strobe not after a reset cycle and a full connect cycle");
        else
            check(rdo_rst === 1'b1 && last_rst === 1'b1, "strobe with the readout neither connected nor held in reset");

        // the early reading is in place before the trace samples it, the late one just after the
        // falling edge that takes the decision
        strobes++;
        if (strobes == overwrite_at) begin
            overwrite_at = -1;
            #(PERIOD / 10.0);
            if (overwrite_early)
                {channel.held_hi, channel.held_lo} = early_reading;
            @(negedge clk);
            #(PERIOD / 10.0);
            {channel.held_hi, channel.held_lo} = late_reading;
        end
    end

    // sequences

    task automatic wait_power_down(input int limit_cycles);
        for (int i = 0; i < limit_cycles && pd !== 1'b1; i++)
            @(negedge clk);
        @(negedge clk);
        check(pd === 1'b1, "run did not end");
    endtask

    // release in the middle of a low half, away from the edges of both register sets
    task automatic release_reset();
        clear_trace();
        strobes = 0;
        allowed_cath = 0;
        allowed_anod = 0;
        #(PERIOD / 4.0);
        rstn = 1'b1;
    endtask

    task automatic apply_reset(input real preset_volts, input int fault, input bit frozen);
        @(negedge clk);
        rstn = 1'b0;
        #1;
        check(pd === 1'b1 && snk_code == 5'd0 && src_code == 5'd0 && snk_en === 1'b0 && src_en === 1'b0
              && ret_gnd === 1'b1 && ret_vdd === 1'b0 && busy === 1'b0 && bal_fail === 1'b0,
              "outputs not safe in reset");
        channel.preset(preset_volts);
        channel.fault = fault;
        channel.frozen = frozen;
        repeat (2) @(negedge clk);
        release_reset();
    endtask

    task automatic recover(input string expected, input real final_volts, input bit expect_fail);
        @(negedge clk);
        wait_power_down(RUN_LIMIT);
        check(trace == expected, $sformatf("recovery trace %s, expected %s", trace, expected));
        check(widths == trace_widths(expected),
              $sformatf("recovery pulse widths %s, expected %s", widths, trace_widths(expected)));
        check(bal_fail === expect_fail, $sformatf("BAL_FAIL %b after recovery", bal_fail));
        if (!expect_fail)
            check((channel.present_voltage() - final_volts) < 0.1 * MILLIVOLT
                  && (final_volts - channel.present_voltage()) < 0.1 * MILLIVOLT,
                  $sformatf("electrode at %0.2f mV after recovery, expected %0.2f mV",
                            channel.present_voltage() / MILLIVOLT, final_volts / MILLIVOLT));
    endtask

    // the codes are held until BUSY rises, then cleared to show that they were latched
    task automatic pulse_start(input int cath, input int anod);
        @(negedge clk);
        code_cath = cath[4:0];
        code_anod = anod[4:0];
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int i = 0; i < START_CYCLES && busy !== 1'b1; i++)
            @(negedge clk);
        code_cath = 5'd0;
        code_anod = 5'd0;
    endtask

    function automatic string phases(input int cath, input int anod);
        return {".", repeated(cath != 0 ? "-" : ".", PHASE_CYCLES), repeated(".", GAP_CYCLES),
                repeated(anod != 0 ? "+" : ".", PHASE_CYCLES)};
    endfunction

    // one START and its balancing from a preset electrode voltage
    task automatic stimulate(input string name, input int cath, input int anod, input real start_volts,
                             input string expected, input real residual_volts, input bit expect_fail);
        real imbalance;
        real residual;
        case_name = name;
        channel.preset(start_volts);
        clear_trace();
        strobes = 0;
        allowed_cath = cath;
        allowed_anod = anod;
        pulse_start(cath, anod);
        check(busy === 1'b1 && pd === 1'b0, "START not accepted");

        // stray START during the cathodic phase must be ignored
        repeat (5) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // end of the anodic phase
        repeat (2 * PHASE_CYCLES + 1 + GAP_CYCLES - 6) @(posedge clk);
        #1;
        imbalance = channel.present_voltage() - start_volts;
        check((imbalance - (anod - cath) * 8.0 * MILLIVOLT) < 0.05 * MILLIVOLT
              && ((anod - cath) * 8.0 * MILLIVOLT - imbalance) < 0.05 * MILLIVOLT,
              $sformatf("imbalance %0.2f mV, expected %0d mV", imbalance / MILLIVOLT, (anod - cath) * 8));

        #(100.0 * PERIOD - 1.0);
        residual = channel.present_voltage();
        if (!expect_fail)
            check(residual < 60.0 * MILLIVOLT && residual > -60.0 * MILLIVOLT,
                  $sformatf("residual %0.2f mV 1 ms after the anodic phase", residual / MILLIVOLT));

        wait_power_down(RUN_LIMIT);
        check(trace == {phases(cath, anod), expected},
              $sformatf("trace %s, expected %s", trace, {phases(cath, anod), expected}));
        check(widths == trace_widths({phases(cath, anod), expected}),
              $sformatf("pulse widths %s, expected %s", widths, trace_widths({phases(cath, anod), expected})));
        check(bal_fail === expect_fail, $sformatf("BAL_FAIL %b at the end", bal_fail));
        check((channel.present_voltage() - residual_volts) < 0.1 * MILLIVOLT
              && (residual_volts - channel.present_voltage()) < 0.1 * MILLIVOLT,
              $sformatf("electrode at %0.2f mV at the end, expected %0.2f mV",
                        channel.present_voltage() / MILLIVOLT, residual_volts / MILLIVOLT));
        if (expect_fail)
            lockout();
    endtask

    // START must stay refused after BAL_FAIL
    task automatic lockout();
        string previous;
        previous = trace;
        pulse_start(28, 18);
        repeat (5) @(negedge clk);
        check(busy === 1'b0 && pd === 1'b1 && bal_fail === 1'b1 && trace == previous,
              "START accepted after BAL_FAIL");
    endtask

    // reset a given number of cycles into a phase
    task automatic reset_in_phase(input string name, input int cath, input int anod, input bit anodic,
                                  input real cycles);
        case_name = name;
        channel.preset(0.0);
        allowed_cath = cath;
        allowed_anod = anod;
        pulse_start(cath, anod);
        @(posedge clk);
        if (anodic)
            repeat (PHASE_CYCLES + GAP_CYCLES) @(posedge clk);
        #(cycles * PERIOD);
        rstn = 1'b0;
        #1;
        check(pd === 1'b1 && snk_code == 5'd0 && src_code == 5'd0 && snk_en === 1'b0 && src_en === 1'b0
              && ret_gnd === 1'b1 && ret_vdd === 1'b0 && busy === 1'b0, "outputs not safe at once in reset");
        repeat (2) @(negedge clk);
        release_reset();
    endtask

    // reset 2 us after a code arrives, before its enable: arrival 1 is the cathodic code in the wake
    // cycle, 2 the anodic code in the gap, 3 the first balance code
    task automatic reset_while_settling(input string name, input int cath, input int anod, input int arrival);
        int first;
        case_name = name;
        channel.preset(0.0);
        clear_trace();
        strobes = 0;
        allowed_cath = cath;
        allowed_anod = anod;
        first = arrivals;
        pulse_start(cath, anod);
        wait (arrivals == first + arrival);
        #(SETTLE);
        check((snk_code != 5'd0 || src_code != 5'd0) && snk_en === 1'b0 && src_en === 1'b0,
              "no code settling, or an enable already high");
        rstn = 1'b0;
        #1;
        check(pd === 1'b1 && snk_code == 5'd0 && src_code == 5'd0 && snk_en === 1'b0 && src_en === 1'b0
              && ret_gnd === 1'b1 && ret_vdd === 1'b0 && busy === 1'b0, "outputs not safe at once in reset");
        repeat (2) @(negedge clk);
        release_reset();
    endtask

    task automatic fresh_start();
        case_name = "reset with a discharged electrode";
        apply_reset(0.0, channel.HEALTHY, 1'b0);
        recover(".ricID", 0.0, 1'b0);
    endtask

    string balance;
    real volts;

    initial begin
        // power-on
        case_name = "power-on";
        apply_reset(0.0, channel.HEALTHY, 1'b0);
        recover(".ricID", 0.0, 1'b0);

        // codes 28 and 18: four source pulses, two finish pulses
        stimulate("codes 28/18", 28, 18, 0.0, {repeated("rcL+", 4), "rcI++rcID"}, -32.0 * MILLIVOLT, 1'b0);
        stimulate("codes 18/28", 18, 28, 0.0, {repeated("rcH-", 4), "rcI--rcID"}, 32.0 * MILLIVOLT, 1'b0);
        stimulate("codes 31/0", 31, 0, 0.0, {repeated("rcL+", 25), "rcI++rcID"}, -32.0 * MILLIVOLT, 1'b0);
        stimulate("codes 0/31", 0, 31, 0.0, {repeated("rcH-", 25), "rcI--rcID"}, 32.0 * MILLIVOLT, 1'b0);
        stimulate("codes 20/20", 20, 20, 0.0, "rcID", 0.0, 1'b0);
        stimulate("codes 31/31", 31, 31, 0.0, "rcID", 0.0, 1'b0);
        stimulate("codes 10/9", 10, 9, 0.0, "rcID", -8.0 * MILLIVOLT, 1'b0);
        stimulate("codes 0/0", 0, 0, 0.0, "rcID", 0.0, 1'b0);

        // confirming read outside on the same side resumes the iterations
        balance = {phases(28, 18), repeated("rcL+", 4), "rcI++"};
        disturb_at = balance.len();
        disturb_volts = -40.0 * MILLIVOLT;
        stimulate("confirm low again", 28, 18, 0.0,
                  {repeated("rcL+", 4), "rcI++", repeated("rcL+", 3), "rcI++rcID"}, -32.0 * MILLIVOLT, 1'b0);

        // confirming read on the other side gives up
        disturb_at = balance.len();
        disturb_volts = 90.0 * MILLIVOLT;
        stimulate("confirm other side", 28, 18, 0.0, {repeated("rcL+", 4), "rcI++rcHF"}, 58.0 * MILLIVOLT, 1'b1);

        // first inside reading at the pulse limit of 14, and one pulse before it
        fresh_start();
        stimulate("inside at the limit 28/18", 28, 18, -78.0 * MILLIVOLT,
                  {repeated("rcL+", 14), "rcI++rcID"}, -30.0 * MILLIVOLT, 1'b0);
        stimulate("inside before the limit 28/18", 28, 18, -70.0 * MILLIVOLT,
                  {repeated("rcL+", 13), "rcI++rcID"}, -30.0 * MILLIVOLT, 1'b0);
        stimulate("inside at the limit 18/28", 18, 28, 78.0 * MILLIVOLT,
                  {repeated("rcH-", 14), "rcI--rcID"}, 30.0 * MILLIVOLT, 1'b0);

        // past the limit, a confirming read outside gives up
        balance = {phases(28, 18), repeated("rcL+", 14), "rcI++"};
        disturb_at = balance.len();
        disturb_volts = -40.0 * MILLIVOLT;
        stimulate("confirm low past the limit", 28, 18, -78.0 * MILLIVOLT,
                  {repeated("rcL+", 14), "rcI++rcLF"}, -70.0 * MILLIVOLT, 1'b1);

        // stuck comparator after the recovery pass
        fresh_start();
        channel.fault = channel.STUCK_HIGH;
        stimulate("stuck high 28/18", 28, 18, 0.0, "rcHF", -80.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_HIGH;
        stimulate("stuck high 18/28", 18, 28, 0.0, {repeated("rcH-", 14), "rcHF"}, -32.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_LOW;
        stimulate("stuck low 28/18", 28, 18, 0.0, {repeated("rcL+", 14), "rcLF"}, 32.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_LOW;
        stimulate("stuck low 20/20", 20, 20, 0.0, {repeated("rcL+", 4), "rcLF"}, 32.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_BOTH;
        stimulate("both high 28/18", 28, 18, 0.0, "rcBF", -80.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_BOTH;
        stimulate("both high 20/20", 20, 20, 0.0, "rcBF", 0.0, 1'b1);

        // polarity rule starts at a difference of 2
        fresh_start();
        channel.fault = channel.STUCK_HIGH;
        stimulate("stuck high 20/18", 20, 18, 0.0, "rcHF", -16.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_LOW;
        stimulate("stuck low 18/20", 18, 20, 0.0, "rcLF", 16.0 * MILLIVOLT, 1'b1);

        fresh_start();
        channel.fault = channel.STUCK_HIGH;
        stimulate("stuck high 19/18", 19, 18, 0.0, {repeated("rcH-", 5), "rcHF"}, -48.0 * MILLIVOLT, 1'b1);

        // stuck comparator from reset, caught with the readout in reset
        case_name = "stuck high from reset";
        apply_reset(0.0, channel.STUCK_HIGH, 1'b0);
        recover(".rhF", 0.0, 1'b1);
        lockout();

        case_name = "stuck low from reset";
        apply_reset(0.0, channel.STUCK_LOW, 1'b0);
        recover(".rlF", 0.0, 1'b1);
        lockout();

        case_name = "both high from reset";
        apply_reset(0.0, channel.STUCK_BOTH, 1'b0);
        recover(".rbF", 0.0, 1'b1);
        lockout();

        // reset in the cathodic phase, 19.25 cycles of code 31
        fresh_start();
        reset_in_phase("reset in cathodic 31/31", 31, 31, 1'b0, 19.25);
        volts = -19.25 * 31 * 0.4 * MILLIVOLT;
        check((channel.present_voltage() - volts) < 0.05 * MILLIVOLT
              && (volts - channel.present_voltage()) < 0.05 * MILLIVOLT,
              $sformatf("electrode at %0.2f mV after reset", channel.present_voltage() / MILLIVOLT));
        recover({".ricL+", repeated("rcL+", 23), "rcI++rcID"}, volts + 26 * 8.0 * MILLIVOLT, 1'b0);
        stimulate("codes 31/31 after recovery", 31, 31, volts + 26 * 8.0 * MILLIVOLT, "rcID",
                  volts + 26 * 8.0 * MILLIVOLT, 1'b0);

        // reset in the cathodic phase, 19.5 cycles of code 18
        reset_in_phase("reset in cathodic 18/28", 18, 28, 1'b0, 19.5);
        volts = -19.5 * 18 * 0.4 * MILLIVOLT;
        recover({".ricL+", repeated("rcL+", 11), "rcI++rcID"}, volts + 14 * 8.0 * MILLIVOLT, 1'b0);
        volts = volts + 14 * 8.0 * MILLIVOLT;
        stimulate("codes 18/28 after recovery", 18, 28, volts, "rcH-rcI--rcID",
                  volts + 80.0 * MILLIVOLT - 3 * 8.0 * MILLIVOLT, 1'b0);

        // reset in the anodic phase, 10.5 cycles of code 31
        reset_in_phase("reset in anodic 0/31", 0, 31, 1'b1, 10.5);
        volts = 10.5 * 31 * 0.4 * MILLIVOLT;
        recover({".ricH-", repeated("rcH-", 10), "rcI--rcID"}, volts - 13 * 8.0 * MILLIVOLT, 1'b0);

        // recovery keeps the direction of its first reading
        case_name = "recovery direction";
        apply_reset(-120.0 * MILLIVOLT, channel.HEALTHY, 1'b0);
        disturb_at = 6;
        disturb_volts = 200.0 * MILLIVOLT;
        recover(".ricL+rcHF", 0.0, 1'b1);
        lockout();

        // recovery gives up after 40 pulses
        case_name = "recovery limit";
        apply_reset(-100.0 * MILLIVOLT, channel.HEALTHY, 1'b1);
        recover({".ricL+", repeated("rcL+", 39), "rcLF"}, 0.0, 1'b1);
        lockout();

        // reset while a code settles, ahead of each kind of pulse
        fresh_start();
        reset_while_settling("reset in the wake cycle 31/31", 31, 31, 1);
        recover(".ricID", 0.0, 1'b0);

        reset_while_settling("reset in the gap 10/10", 10, 10, 2);
        recover({".ricL+", repeated("rcL+", 3), "rcI++rcID"}, -32.0 * MILLIVOLT, 1'b0);

        reset_while_settling("reset ahead of a source balance pulse 28/18", 28, 18, 3);
        recover({".ricL+", repeated("rcL+", 3), "rcI++rcID"}, -32.0 * MILLIVOLT, 1'b0);

        reset_while_settling("reset ahead of a sink balance pulse 18/28", 18, 28, 3);
        recover({".ricH-", repeated("rcH-", 3), "rcI--rcID"}, 32.0 * MILLIVOLT, 1'b0);

        // latch outputs that change after the falling edge move neither the code nor the pulse
        fresh_start();
        overwrite_at = 1;
        overwrite_early = 1'b0;
        late_reading = 2'b10;
        stimulate("high after a low decision 28/18", 28, 18, 0.0, {repeated("rcL+", 4), "rcI++rcID"},
                  -32.0 * MILLIVOLT, 1'b0);

        overwrite_at = 5;
        overwrite_early = 1'b0;
        late_reading = 2'b01;
        stimulate("low after an inside decision 28/18", 28, 18, 0.0, {repeated("rcL+", 4), "rcI++rcID"},
                  -32.0 * MILLIVOLT, 1'b0);

        // giving up where a balance code would settle shows no code
        overwrite_at = 1;
        overwrite_early = 1'b1;
        early_reading = 2'b11;
        late_reading = 2'b01;
        stimulate("low after a failing decision 28/18", 28, 18, 0.0, "rcBF", -80.0 * MILLIVOLT, 1'b1);

        // the same for the check from reset
        case_name = "high after a clear check";
        overwrite_at = 1;
        overwrite_early = 1'b0;
        late_reading = 2'b10;
        apply_reset(0.0, channel.HEALTHY, 1'b0);
        recover(".ricID", 0.0, 1'b0);

        case_name = "inside after a failing check";
        overwrite_at = 1;
        overwrite_early = 1'b1;
        early_reading = 2'b11;
        late_reading = 2'b00;
        apply_reset(0.0, channel.HEALTHY, 1'b0);
        recover(".rbF", 0.0, 1'b1);
        lockout();

        // START held high gives one pulse, and the next needs a new rising edge
        fresh_start();
        case_name = "START held";
        channel.preset(0.0);
        clear_trace();
        allowed_cath = 28;
        allowed_anod = 18;
        @(negedge clk);
        code_cath = 5'd28;
        code_anod = 5'd18;
        start = 1'b1;
        for (int i = 0; i < START_CYCLES + 1 && busy !== 1'b1; i++)
            @(negedge clk);
        check(busy === 1'b1, "START not accepted");
        wait_power_down(RUN_LIMIT);
        repeat (20) @(negedge clk);
        balance = {phases(28, 18), repeated("rcL+", 4), "rcI++rcID"};
        check(pd === 1'b1 && trace == balance, $sformatf("trace %s, expected %s", trace, balance));
        start = 1'b0;
        code_cath = 5'd0;
        code_anod = 5'd0;
        stimulate("codes 28/18 after a held START", 28, 18, 0.0, {repeated("rcL+", 4), "rcI++rcID"},
                  -32.0 * MILLIVOLT, 1'b0);

        // START high through reset is no rising edge
        case_name = "START held through reset";
        start = 1'b1;
        apply_reset(0.0, channel.HEALTHY, 1'b0);
        recover(".ricID", 0.0, 1'b0);
        repeat (20) @(negedge clk);
        check(pd === 1'b1 && trace == ".ricID", $sformatf("trace %s after reset with START high", trace));
        start = 1'b0;

        // normal run after a fresh reset
        fresh_start();
        stimulate("codes 28/18 after reset", 28, 18, 0.0, {repeated("rcL+", 4), "rcI++rcID"},
                  -32.0 * MILLIVOLT, 1'b0);

        $display("checks = %0d", checks);
        $display("RESULT failures %0d", failures);
        $finish;
    end

    initial begin
        #(20000.0 * PERIOD);
        $fatal(1, "watchdog expired in case %s", case_name);
    end

endmodule
