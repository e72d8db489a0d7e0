`timescale 1ns / 1ps

module vga_channel_tb;

    localparam real PERIOD = 25.0;
    localparam int  SYNC_EDGES = 2;
    localparam int  CODE_EDGES = 2;
    localparam int  TIMEOUT = 1000;

    // model parameters
    localparam real UNIT = 0.5e-12;
    localparam real CP = 0.6e-12;
    localparam real A0 = 2000.0;
    localparam real RF = 22e6;
    localparam real RFAST = 200e3;
    localparam real OFFSET = 10e-3;
    localparam real CM_ERROR = 5e-3;

    // sources
    localparam real VIN = 20e-3;
    localparam real VIN_COMMON = 0.6;
    localparam real VCM = 0.4;

    // output bounds
    // A hold of 40 cycles is ten fast time constants, which leaves 3 uV of a 70 mV
    // step. Shorter holds are checked against the step expected to remain, within
    // a fraction of it: the loop's own time constant, 11 ns at code 3, delays the
    // decay and leaves up to 12 % more than a pure exponential.
    localparam int  SETTLED_CYCLES = 40;
    localparam real SETTLED_ERROR = 0.1e-3;
    localparam real TRACK_ERROR = 0.1e-3;
    localparam real TRACK_FRACTION = 0.15;
    localparam real COMMON_MODE_ERROR = 1e-6;
    localparam int  WAKE_CYCLES = 8;

    localparam real WATCHDOG_NS = 1e6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain_code = 2'd3;
    logic [7:0] settle_cycles = 8'd0;
    logic       enable = 1'b1;
    logic       en1, en2, en4, fast, pd;

    real vinp = VIN_COMMON + 0.5 * VIN;
    real vinn = VIN_COMMON - 0.5 * VIN;
    real vcm = VCM;
    real voutp, voutn;

    int checks = 0;
    int failures = 0;

    vga_control dut (
        .clk(clk), .rst_n(rst_n), .gain_code(gain_code), .settle_cycles(settle_cycles), .enable(enable),
        .en1(en1), .en2(en2), .en4(en4), .fast(fast), .pd(pd)
    );

    vga_channel_model #(
        .C1A(UNIT), .C1B(UNIT), .C2(2.0 * UNIT), .C4(4.0 * UNIT), .CF(UNIT), .CP(CP),
        .A0(A0), .RF(RF), .RFAST(RFAST), .OFFSET(OFFSET), .CM_ERROR(CM_ERROR)
    ) model (
        .en1(en1), .en2(en2), .en4(en4), .fast(fast), .pd(pd),
        .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn)
    );

    int hold_cycles = int'(dut.HOLD_CYCLES);

    `include "control_stimulus.svh"

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (en4 en2 en1 %b%b%b, fast %b, pd %b)", $realtime, what, en4, en2, en1,
                     fast, pd);
        end
    endtask

    // expected output
    // Connecting a segment steps the output by its units times the offset, and the
    // step decays through Rf, or Rf and Rfast while fast is high. Parking one moves
    // no charge onto the summing node. While pd is high the summing nodes follow
    // the clamped outputs to vcm, so the steps move towards the offset across the
    // connected array, Cp and Cf, which the output shows on waking. With the loop
    // off, the resistors charge that whole capacitance, not Cf alone.
    real        residual = VIN;
    realtime    residual_time = 0.0;
    logic       residual_fast = 1'b0;
    logic       residual_pd = 1'b0;
    logic [2:0] residual_enables = 3'b000;
    realtime    step_time = 0.0;
    realtime    hold_start = 0.0;

    function automatic logic [2:0] connected();
        return {en4 === 1'b1, en2 === 1'b1, en1 === 1'b1};
    endfunction

    function automatic int units(input logic [2:0] enables);
        return (enables[0] ? 1 : 0) + (enables[1] ? 2 : 0) + (enables[2] ? 4 : 0);
    endfunction

    function automatic real time_constant(input logic fast_branch, input logic powered_down,
                                          input logic [2:0] enables);
        real resistance;
        resistance = fast_branch ? RF * RFAST / (RF + RFAST) : RF;
        return resistance * (powered_down ? (2 + units(enables)) * UNIT + CP : UNIT);
    endfunction

    function automatic real loop_gain(input logic [2:0] enables);
        real beta;
        beta = UNIT / (UNIT + (1 + units(enables)) * UNIT + CP);
        return A0 * beta / (1.0 + A0 * beta);
    endfunction

    function automatic real residual_now();
        real target;
        target = residual_pd ? (1 + units(residual_enables) + CP / UNIT) * OFFSET : 0.0;
        return target + (residual - target)
               * $exp(-($realtime - residual_time) * 1e-9 / time_constant(residual_fast, residual_pd, residual_enables));
    endfunction

    function automatic real differential();
        return voutp - voutn;
    endfunction

    task automatic check_output(input string what);
        real remaining;
        real expected;
        remaining = residual_now();
        expected  = loop_gain(connected()) * (OFFSET + remaining);
        check(magnitude(differential() - expected) <= TRACK_ERROR + TRACK_FRACTION * remaining,
              $sformatf("%s: output %.4f mV, expected %.4f mV with %.4f mV of steps remaining",
                        what, differential() * 1e3, expected * 1e3, remaining * 1e3));
        check(magnitude(0.5 * (voutp + voutn) - VCM - CM_ERROR) <= COMMON_MODE_ERROR,
              $sformatf("%s: output common mode %.6f V, expected %.6f V", what, 0.5 * (voutp + voutn),
                        VCM + CM_ERROR));
    endtask

    // One process tracks the steps and judges the output when fast falls, so
    // that a step on the same edge is always counted first.
    always @(en1, en2, en4, fast, pd) begin
        logic [2:0] enables;
        int         added;
        enables       = connected();
        residual      = residual_now();
        residual_time = $realtime;
        added         = units(enables & ~residual_enables);
        if (added != 0) begin
            residual += added * OFFSET;
            step_time = $realtime;
        end
        if (fast === 1'b1 && !residual_fast) hold_start = $realtime;
        if (pd !== 1'b1 && residual_pd) begin
            hold_start = $realtime;
            step_time  = $realtime;
        end

        if (fast === 1'b0 && residual_fast && rst_n === 1'b1 && pd === 1'b0) begin
            if ($realtime - step_time >= PERIOD)
                check_output($sformatf("fast falls %0.0f ns after the last step", $realtime - step_time));
            if ($realtime - hold_start >= SETTLED_CYCLES * PERIOD && $realtime - step_time >= SETTLED_CYCLES * PERIOD)
                check(magnitude(differential() - loop_gain(enables) * OFFSET) <= SETTLED_ERROR,
                      $sformatf("settled when fast falls: output %.4f mV, final %.4f mV",
                                differential() * 1e3, loop_gain(enables) * OFFSET * 1e3));
        end

        residual_fast    = fast === 1'b1;
        residual_pd      = pd === 1'b1;
        residual_enables = enables;
    end

    // The output carries the offset across the whole summing node as the clamps
    // let go, and is judged once the loop has taken it up. While the output
    // rises, Rf and Rfast still charge the summing node as in power-down, which
    // the tracking leaves out, so the check waits 8 cycles for that charge to
    // decay below the tracking's allowance.
    always @(negedge pd) begin
        #(WAKE_CYCLES * PERIOD);
        if (pd === 1'b0 && rst_n === 1'b1 && $realtime - step_time >= WAKE_CYCLES * PERIOD)
            check_output($sformatf("%0d cycles after waking", WAKE_CYCLES));
    end

    // reference controller
    // It counts the edges since reset and since enable were last released, and
    // keeps the edge on which fast must fall: hold_cycles after the edge that
    // lowers pd, and settle_cycles after a change if that is later. A fall of
    // enable between the edge and the check raises pd and fast at once. While
    // enable is unknown it checks nothing, until enable is driven low again.
    int         edge_count = 0;
    int         released_edges = 0;
    int         awake_edges = 0;
    int         hold_end = 0;
    logic [1:0] code_reference = 2'd0;
    logic [2:0] enables_reference = 3'b000;
    logic       pd_reference = 1'b1;
    bit         enable_unknown = 1'b0;

    always @(negedge rst_n) begin
        released_edges = 0;
        awake_edges    = 0;
        pd_reference   = 1'b1;
    end

    always @(negedge enable) begin
        awake_edges  = 0;
        pd_reference = 1'b1;
    end

    // pd and fast rise with enable's fall, edge or no edge
    always @(negedge enable) if (enable === 1'b0 && !enable_unknown) begin
        #0.1;
        check_down("0.1 ns after enable falls");
        check_clamped("0.1 ns after enable falls");
    end

    always @(posedge clk) begin
        logic [2:0] wanted;
        logic       reset_before;
        logic       power_before;
        logic       pd_before;
        edge_count++;
        reset_before = released_edges >= SYNC_EDGES;
        power_before = reset_before && enable === 1'b1;
        pd_before    = awake_edges < SYNC_EDGES;

        if (rst_n !== 1'b1)                     released_edges = 0;
        else if (released_edges < SYNC_EDGES) released_edges++;
        if (!power_before)                    awake_edges = 0;
        else if (awake_edges < SYNC_EDGES)    awake_edges++;
        pd_reference = awake_edges < SYNC_EDGES;

        if (!reset_before) begin
            code_reference    = 2'd0;
            enables_reference = 3'b000;
            hold_end          = edge_count + hold_cycles;
        end else begin
            wanted = decode(code_reference);
            if (!power_before || pd_before)
                hold_end = edge_count + hold_cycles;
            else if (wanted != enables_reference && edge_count + int'(settle_cycles) > hold_end)
                hold_end = edge_count + int'(settle_cycles);
            enables_reference = wanted;
            code_reference    = gain_code;
        end

        #1;
        if (enable_unknown) begin
        end else if (rst_n !== 1'b1) begin
            check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1,
                  "reference: reset parks every segment, holds fast and powers down");
        end else begin
            check({en4, en2, en1} === enables_reference,
                  $sformatf("reference: enables %b expected", enables_reference));
            check(fast === (edge_count < hold_end || pd_reference),
                  $sformatf("reference: fast %b expected, hold ends on edge %0d, this is edge %0d",
                            edge_count < hold_end || pd_reference, hold_end, edge_count));
            check(pd === pd_reference, $sformatf("reference: pd %b expected", pd_reference));
        end
        if (pd === 1'b1) check_clamped("powered down");
    end

    // stimulus
    task automatic hold_length(output int cycles);
        cycles = 0;
        while (fast === 1'b1 && cycles < TIMEOUT) begin
            cycles++;
            next_edge();
        end
    endtask

    // with no hold, the step stays on the output
    task automatic check_unheld(input string what);
        repeat (3) next_edge();
        check(fast === 1'b0, {what, ": no hold"});
        check_output({what, ": three cycles on"});
    endtask

    task automatic step(input logic [1:0] code, input logic [7:0] cycles, input int expected, input string what);
        int measured;
        apply(code, cycles);
        code_edges();
        check({en4, en2, en1} === decode(code), {what, ": enables on the second edge"});
        hold_length(measured);
        check(measured == expected, $sformatf("%s: hold of %0d cycles, expected %0d", what, measured, expected));
        if (expected == 0) check_unheld(what);
    endtask

    // The second code meets the register one edge after the wait, so the first
    // hold has wait_edges + 2 of its cycles behind it when the second one starts.
    task automatic change_during_hold(input logic [1:0] first_code, input logic [7:0] first_cycles, input int wait_edges,
                                      input logic [1:0] second_code, input logic [7:0] second_cycles, input string what);
        int remaining;
        int expected;
        int measured;
        apply(first_code, first_cycles);
        code_edges();
        check({en4, en2, en1} === decode(first_code), {what, ": enables of the first code"});
        repeat (wait_edges) next_edge();

        apply(second_code, second_cycles);
        code_edges();
        check({en4, en2, en1} === decode(second_code), {what, ": enables of the second code"});
        remaining = int'(first_cycles) - wait_edges - CODE_EDGES;
        if (remaining < 0) remaining = 0;
        expected = (second_code != first_code && int'(second_cycles) > remaining) ? int'(second_cycles) : remaining;
        hold_length(measured);
        check(measured == expected, $sformatf("%s: hold of %0d cycles after the second code, expected %0d",
                                              what, measured, expected));
        if (expected == 0) check_unheld(what);
    endtask

    task automatic change_near_edge(input logic [1:0] code, input logic [7:0] cycles, input bit early, input string what);
        int waited;
        int measured;
        @(posedge clk);
        if (early) #(PERIOD - 0.1);
        else       #0.1;
        gain_code     = code;
        settle_cycles = cycles;
        waited = 0;
        do begin
            next_edge();
            waited++;
        end while ({en4, en2, en1} !== decode(code) && waited < TIMEOUT);
        check(waited == CODE_EDGES, $sformatf("%s: enables after %0d edges, expected %0d", what, waited, CODE_EDGES));
        check(fast === (cycles != 0), {what, ": hold starts with the new enables"});
        hold_length(measured);
        check(measured == int'(cycles), $sformatf("%s: hold of %0d cycles, expected %0d", what, measured, cycles));
    endtask

    // edges from the release until fast falls
    task automatic release_and_count(input real offset, output int edges);
        @(posedge clk);
        #(offset);
        rst_n = 1'b1;
        edges = 0;
        do begin
            next_edge();
            edges++;
        end while (fast === 1'b1 && edges < TIMEOUT);
    endtask

    task automatic check_reset(input string what);
        check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1,
              {what, ": every segment parked, fast and pd high"});
    endtask

    task automatic check_down(input string what);
        check(pd === 1'b1 && fast === 1'b1, {what, ": pd and fast high"});
    endtask

    task automatic check_clamped(input string what);
        check(voutp == vcm && voutn == vcm,
              $sformatf("%s: outputs %.9f and %.9f V, expected exactly vcm", what, voutp, voutn));
    endtask

    // Enable rises just before or just after an edge, and the wake-up hold runs
    // from the first edge that sees it.
    task automatic enable_near_edge(input bit early, input string what);
        int measured;
        @(posedge clk);
        if (early) #(PERIOD - 0.1);
        else       #0.1;
        enable = 1'b1;
        hold_length(measured);
        check(measured == SYNC_EDGES + hold_cycles, $sformatf("%s: fast falls %0d edges later, expected %0d",
                                                              what, measured, SYNC_EDGES + hold_cycles));
    endtask

    task automatic check_wake(input int edges, input string what);
        check(edges == SYNC_EDGES + hold_cycles,
              $sformatf("%s: fast falls %0d edges after enable rises, expected %0d", what, edges,
                        SYNC_EDGES + hold_cycles));
    endtask

    task automatic wake(input string what);
        int edges;
        wake_and_count(edges);
        check_wake(edges, what);
    endtask

    // both synchronisers in turn
    task automatic check_power_up_hold(input int edges, input string what);
        check(edges == 2 * SYNC_EDGES + hold_cycles,
              $sformatf("%s: fast falls %0d edges after release, expected %0d", what, edges,
                        2 * SYNC_EDGES + hold_cycles));
    endtask

    // Reset and enable released on falling edges, enable the given number of
    // cycles after reset (negative if before), and the edges counted from the
    // later one until fast falls. pd falls once both synchronisers have let go.
    task automatic release_in_order(input int enable_delay, output int edges, output int expected);
        int later;
        @(negedge clk);
        rst_n  = 1'b0;
        enable = 1'b0;
        repeat (3) next_edge();
        @(negedge clk);
        if (enable_delay <= 0) enable = 1'b1;
        if (enable_delay < 0) begin
            repeat (-enable_delay) @(negedge clk);
            check_reset("enable high while reset is held");
        end
        rst_n = 1'b1;
        edges = 0;
        later = 0;
        do begin
            if (edges == enable_delay && enable_delay > 0) begin
                @(negedge clk);
                enable = 1'b1;
                later  = enable_delay;
            end
            next_edge();
            edges++;
        end while (fast === 1'b1 && edges < TIMEOUT);
        expected = later > SYNC_EDGES ? later + SYNC_EDGES + hold_cycles : 2 * SYNC_EDGES + hold_cycles;
        edges   -= later;
        expected -= later;
    endtask

    int walk [13] = '{0, 1, 2, 3, 0, 2, 1, 3, 1, 0, 3, 2, 0};
    int counts [4] = '{0, 1, 40, 255};
    real stops [2] = '{3.0, 200.0};
    real glitches [4] = '{2.0, 12.5, 20.0, 24.0};
    real glitch_widths [4] = '{1.0, 10.0, 4.5, 0.7};
    int release_orders [9] = '{-5, -1, 0, 1, 2, 3, 4, 9, 200};
    int edges;

    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "watchdog: the bench did not finish");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // power-up
        // rst_n rises at time 0 and falls 1 ns later, so the asynchronous reset
        // sees an edge in a two-state simulator too.
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        #2;
        check_reset("reset at power-up");
        repeat (5) next_edge();
        check_reset("reset ignores gain_code");

        // a change and a zero count during the power-up hold
        fork
            release_and_count(PERIOD / 2, edges);
            begin
                repeat (SYNC_EDGES + CODE_EDGES + 1) @(posedge clk);
                #1;
                check({en4, en2, en1} === 3'b111, "power-up: code 3 on the second edge after the synchroniser");
                check(fast === 1'b1, "power-up: a zero count keeps the power-up hold");
            end
        join
        check_power_up_hold(edges, "power-up with code 3 and settle_cycles 0");

        // every ordered pair of codes at each count
        step(2'd0, 8'd40, 40, "code 3 to 0, settle_cycles 40");
        foreach (counts[n]) begin
            for (int i = 1; i < $size(walk); i++) begin
                step(2'(walk[i]), 8'(counts[n]), counts[n],
                     $sformatf("code %0d to %0d, settle_cycles %0d", walk[i - 1], walk[i], counts[n]));
            end
        end

        // repeated codes
        step(2'd0, 8'd40, 0, "code 0 repeated");
        step(2'd3, 8'd40, 40, "code 0 to 3 before a repeat");
        step(2'd3, 8'd255, 0, "code 3 repeated with settle_cycles 255");

        // changes during a hold
        change_during_hold(2'd1, 8'd40, 9, 2'd3, 8'd40, "a change during a hold reloads the count");
        change_during_hold(2'd0, 8'd30, 8, 2'd2, 8'd5, "a smaller count never cuts a hold short");
        change_during_hold(2'd1, 8'd10, 3, 2'd3, 8'd50, "a larger count extends a hold");
        change_during_hold(2'd0, 8'd40, 5, 2'd1, 8'd0, "a zero count during a hold");
        change_during_hold(2'd2, 8'd40, 37, 2'd3, 8'd1, "one cycle before the end of a hold");
        change_during_hold(2'd0, 8'd40, 38, 2'd1, 8'd1, "on the last edge of a hold");
        change_during_hold(2'd2, 8'd40, 38, 2'd3, 8'd0, "a zero count on the last edge of a hold");
        change_during_hold(2'd0, 8'd40, 10, 2'd0, 8'd255, "a repeated code during a hold");
        change_during_hold(2'd3, 8'd255, 100, 2'd1, 8'd40, "a change during a long hold");
        change_during_hold(2'd0, 8'd20, 0, 2'd3, 8'd10, "a change on the edge after the first");

        // changes close to the clock edge
        change_near_edge(2'd0, 8'd40, 1'b1, "code 0 just before an edge");
        change_near_edge(2'd3, 8'd40, 1'b0, "code 3 just after an edge");
        change_near_edge(2'd1, 8'd1, 1'b1, "code 1 just before an edge, one cycle");
        change_near_edge(2'd2, 8'd1, 1'b0, "code 2 just after an edge, one cycle");
        change_near_edge(2'd0, 8'd0, 1'b1, "code 0 just before an edge, no hold");
        change_near_edge(2'd3, 8'd255, 1'b0, "code 3 just after an edge, 255 cycles");

        // reset during a hold, with codes changing under it
        step(2'd2, 8'd0, 0, "code 3 to 2 before a reset");
        apply(2'd3, 8'd40);
        code_edges();
        repeat (10) next_edge();
        #5;
        rst_n = 1'b0;
        #1;
        check_reset("reset during a hold");
        apply(2'd1, 8'd10);
        repeat (3) next_edge();
        check_reset("a code change during reset");
        release_and_count(PERIOD / 2, edges);
        check_power_up_hold(edges, "after a reset during a hold, settle_cycles 10");
        check({en4, en2, en1} === 3'b001, "code 1 after the reset");

        // a change with a count during the power-up hold
        apply(2'd3, 8'd0);
        rst_n = 1'b0;
        repeat (2) next_edge();
        fork
            release_and_count(PERIOD / 2, edges);
            begin
                repeat (100) @(posedge clk);
                @(negedge clk);
                gain_code     = 2'd0;
                settle_cycles = 8'd40;
            end
        join
        check_power_up_hold(edges, "a change with settle_cycles 40 during the power-up hold");
        check({en4, en2, en1} === 3'b000, "code 0 after the power-up hold");

        // reset near the clock edge
        apply(2'd2, 8'd40);
        code_edges();
        @(posedge clk);
        #(PERIOD - 0.1);
        rst_n = 1'b0;
        #0.2;
        check_reset("reset just before an edge");
        repeat (2) next_edge();
        release_and_count(0.1, edges);
        check_power_up_hold(edges, "release just after an edge");

        apply(2'd3, 8'd0);
        code_edges();
        @(posedge clk);
        #0.1;
        rst_n = 1'b0;
        #0.1;
        check_reset("reset just after an edge");
        repeat (2) next_edge();
        release_and_count(PERIOD - 0.1, edges);
        check_power_up_hold(edges, "release just before an edge");

        // a reset pulse between edges
        apply(2'd1, 8'd40);
        code_edges();
        repeat (5) next_edge();
        #4;
        rst_n = 1'b0;
        #2;
        check_reset("a 2 ns reset pulse");
        rst_n = 1'b1;
        edges = 0;
        do begin
            next_edge();
            edges++;
        end while (fast === 1'b1 && edges < TIMEOUT);
        check_power_up_hold(edges, "after a 2 ns reset pulse");
        check({en4, en2, en1} === 3'b001, "code 1 after a 2 ns reset pulse");

        // power-down from a steady code
        step(2'd2, 8'd0, 0, "code 1 to 2 before a power-down");
        set_enable(1'b0);
        next_edge();
        check_down("enable low at code 2");
        check({en4, en2, en1} === 3'b011, "enable low: the enables keep their code");
        repeat (20) next_edge();
        wake("after 20 cycles down at code 2");

        // the wake-up hold whatever settle_cycles holds
        foreach (counts[n]) begin
            for (int code = 0; code < 4; code++) begin
                apply(2'(code), 8'(counts[n]));
                code_edges();
                set_enable(1'b0);
                repeat (12) next_edge();
                wake($sformatf("code %0d, settle_cycles %0d", code, counts[n]));
            end
        end

        // enable low during a hold
        apply(2'd0, 8'd40);
        code_edges();
        repeat (10) next_edge();
        set_enable(1'b0);
        next_edge();
        check_down("enable low during a hold");
        repeat (30) next_edge();
        wake("enable low during a hold");

        apply(2'd3, 8'd255);
        code_edges();
        repeat (100) next_edge();
        set_enable(1'b0);
        next_edge();
        check_down("enable low during a long hold");
        apply(2'd3, 8'd40);
        wake("enable low during a long hold");

        set_enable(1'b0);
        repeat (5) next_edge();
        wake("enable low during the wake-up hold");

        // code changes while powered down
        set_enable(1'b0);
        for (int i = 1; i < $size(walk); i++) begin
            apply(2'(walk[i]), 8'(counts[i % 4]));
            code_edges();
            check({en4, en2, en1} === decode(2'(walk[i])),
                  $sformatf("powered down: enables follow code %0d", walk[i]));
            check_down($sformatf("powered down at code %0d", walk[i]));
        end
        wake("after code changes while powered down");

        // A code that reaches the enables on the edge that lowers pd, or on
        // any edge before it, is covered by the wake-up hold alone. On the edge
        // after, it loads settle_cycles if that outlasts the hold's remainder.
        foreach (counts[n]) begin
            for (int lead = 0; lead <= 2; lead++) begin
                int edges;
                int expected;
                int change_edge;
                set_enable(1'b0);
                repeat (5) next_edge();
                change_edge = SYNC_EDGES + lead;
                fork
                    wake_and_count(edges);
                    begin
                        @(posedge enable);
                        repeat (change_edge - CODE_EDGES) @(negedge clk);
                        gain_code     = gain_code + 2'd1;
                        settle_cycles = 8'(counts[n]);
                    end
                join
                expected = SYNC_EDGES + hold_cycles;
                if (change_edge > SYNC_EDGES && change_edge + counts[n] > expected)
                    expected = change_edge + counts[n];
                check(edges == expected,
                      $sformatf("a change on edge %0d after enable rises, settle_cycles %0d: %0d edges, expected %0d",
                                change_edge, counts[n], edges, expected));
            end
        end

        // enable toggled on successive edges never lets pd fall
        apply(2'd1, 8'd40);
        code_edges();
        for (int n = 0; n < 9; n++) begin
            set_enable(n % 2 == 1);
            next_edge();
            check_down($sformatf("enable toggled, edge %0d", n));
        end
        wake("after enable toggled on successive edges");

        for (int n = 0; n < 7; n++) begin
            set_enable(n % 2 == 1);
            if (n == 3) gain_code = 2'd2;
            next_edge();
        end
        wake("after enable toggled with a code change");
        check({en4, en2, en1} === 3'b011, "code 2 after the toggles");

        // enable close to the clock edge
        @(posedge clk);
        #(PERIOD - 0.1);
        enable = 1'b0;
        next_edge();
        check_down("enable falls just before an edge");
        enable_near_edge(1'b1, "enable rises just before an edge");

        @(posedge clk);
        #0.1;
        enable = 1'b0;
        #0.1;
        check_down("enable falls just after an edge, before the next");
        next_edge();
        check_down("enable falls just after an edge");
        enable_near_edge(1'b0, "enable rises just after an edge");

        // enable falls with the clock stopped and rises before it restarts
        foreach (stops[n]) begin
            int stopped_at;
            int edges;
            apply(2'(n), 8'd40);
            code_edges();
            repeat (60) next_edge();
            stop_clock();
            stopped_at = clock_edges;
            #(stops[n]);
            enable = 1'b0;
            #0.5;
            check_down("enable low with the clock stopped");
            check_clamped("enable low with the clock stopped");
            #(20 * PERIOD);
            check_clamped("clock stopped for 20 cycles");
            enable = 1'b1;
            #(stops[n]);
            check_down("enable high, clock still stopped");
            check_clamped("enable high, clock still stopped");
            check({en4, en2, en1} === decode(2'(n)), "clock stopped: the enables keep their code");
            check(clock_edges == stopped_at, $sformatf("%0d edges while the clock was stopped", clock_edges - stopped_at));
            start_clock();
            edges = 0;
            do begin
                next_edge();
                edges++;
                check(pd === (edges < SYNC_EDGES), $sformatf("pd on edge %0d after the clock restarts", edges));
            end while (fast === 1'b1 && edges < TIMEOUT);
            check_wake(edges, $sformatf("clock restarted %0.1f ns after enable rose", stops[n]));
        end

        // a low glitch of enable, shorter than a clock period, costs a whole hold
        foreach (glitches[n]) begin
            int edges;
            apply(2'(3 - n), 8'd40);
            code_edges();
            repeat (50) next_edge();
            @(posedge clk);
            #(glitches[n]);
            enable = 1'b0;
            #(glitch_widths[n]);
            enable = 1'b1;
            #0.1;
            check_down($sformatf("after a %0.1f ns glitch", glitch_widths[n]));
            edges = 0;
            do begin
                next_edge();
                edges++;
                check(pd === (edges < SYNC_EDGES), $sformatf("pd on edge %0d after a glitch", edges));
            end while (fast === 1'b1 && edges < TIMEOUT);
            check_wake(edges, $sformatf("a %0.1f ns glitch %0.1f ns after an edge", glitch_widths[n], glitches[n]));
        end

        // reset and enable low together, reset released first
        apply(2'd1, 8'd10);
        code_edges();
        repeat (3) next_edge();
        #5;
        rst_n  = 1'b0;
        enable = 1'b0;
        #1;
        check_reset("reset and enable low together");
        apply(2'd3, 8'd10);
        repeat (3) next_edge();
        check_reset("a code change in reset and power-down");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (SYNC_EDGES + CODE_EDGES + 10) next_edge();
        check_down("reset released with enable low");
        check({en4, en2, en1} === 3'b111, "reset released with enable low: the enables follow the code");
        wake("enable after the reset release");

        // enable released before, with and after reset, one hold from the later
        foreach (release_orders[n]) begin
            int edges;
            int expected;
            release_in_order(release_orders[n], edges, expected);
            check(edges == expected,
                  $sformatf("enable released %0d cycles after reset: fast falls %0d edges after the later, expected %0d",
                            release_orders[n], edges, expected));
        end

        // reset during power-down
        set_enable(1'b0);
        repeat (4) next_edge();
        #3;
        rst_n = 1'b0;
        #1;
        check_reset("reset during power-down");
        repeat (3) next_edge();
        @(negedge clk);
        rst_n = 1'b1;
        repeat (SYNC_EDGES + 3) next_edge();
        check_down("reset released during power-down");
        wake("after a reset during power-down");

`ifndef VERILATOR
        // An unknown enable reaches pd through the synchroniser and leaves the
        // hold unknown until enable is driven low. Verilator has two states, so
        // only Icarus runs this.
        apply(2'd2, 8'd40);
        code_edges();
        repeat (50) next_edge();
        @(negedge clk);
        enable_unknown = 1'b1;
        enable         = 1'bx;
        repeat (SYNC_EDGES) next_edge();
        check(pd === 1'bx, "unknown enable: pd unknown");
        repeat (10) next_edge();
        check(pd === 1'bx, "unknown enable: pd stays unknown");
        check({en4, en2, en1} === 3'b011, "unknown enable: the enables keep their code");
        @(negedge clk);
        enable         = 1'b0;
        enable_unknown = 1'b0;
        repeat (3) next_edge();
        check_down("enable driven low after an unknown enable");
        wake("after an unknown enable");
`endif

        // after the reference's last check
        @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
