`timescale 1ns / 1ps

module vga_control_tb;

    localparam real PERIOD = 25.0;
    localparam int  SYNC_EDGES = 2;
    localparam int  CODE_EDGES = 2;
    localparam int  TIMEOUT = 1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain_code = 2'd3;
    logic [7:0] settle_cycles = 8'd0;
    logic       enable = 1'b1;
    logic       en1, en2, en4, fast, pd;

    int passed = 0;
    int failed = 0;

    vga_control dut (
        .clk(clk), .rst_n(rst_n), .gain_code(gain_code), .settle_cycles(settle_cycles), .enable(enable),
        .en1(en1), .en2(en2), .en4(en4), .fast(fast), .pd(pd)
    );

    int hold_cycles = int'(dut.HOLD_CYCLES);

    `include "control_stimulus.svh"

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0d ns: %s (en4 en2 en1 = %b%b%b, fast = %b, pd = %b)", $time, what, en4, en2, en1,
                     fast, pd);
        end
    endtask

    // Reduction xor in place of $isunknown, which Icarus 13 evaluates wrongly
    // for a concatenation.
    task automatic check_known(input string what);
        check((^{en4, en2, en1, fast, pd}) !== 1'bx, {what, ": outputs known"});
    endtask

    // edges after the current one during which fast stays high
    task automatic hold_length(output int cycles);
        cycles = 0;
        while (fast === 1'b1 && cycles < TIMEOUT) begin
            cycles++;
            next_edge();
            check_known("during a hold");
        end
    endtask

    task automatic change_and_hold(input logic [1:0] code, input logic [7:0] cycles, input string what);
        int measured;
        apply(code, cycles);
        code_edges();
        check({en4, en2, en1} === decode(code), {what, ": enables on the second edge"});
        hold_length(measured);
        check(measured == cycles, $sformatf("%s: hold of %0d cycles, expected %0d", what, measured, cycles));
    endtask

    // A code that moves just before or just after an edge must still bring its hold
    // with the enables, whichever edge the register takes it on.
    task automatic change_near_edge(input logic [1:0] code, input logic [7:0] cycles, input bit early,
                                    input string what);
        int waited;
        int measured;
        @(posedge clk);
        if (early) #(PERIOD - 0.1);
        else        #0.1;
        gain_code     = code;
        settle_cycles = cycles;
        waited = 0;
        do begin
            next_edge();
            waited++;
        end while ({en4, en2, en1} !== decode(code) && waited < TIMEOUT);
        check(waited <= CODE_EDGES, $sformatf("%s: enables after %0d edges", what, waited));
        check(fast === 1'b1, {what, ": hold asserted with the new enables"});
        hold_length(measured);
        check(measured == cycles, $sformatf("%s: hold of %0d cycles, expected %0d", what, measured, cycles));
    endtask

    // Edges from the release until fast falls, with enable raised on the
    // falling edge that many cycles after it (0 with the release). The enable
    // synchroniser starts once reset's has let go, so pd falls on the fourth
    // edge at the earliest.
    task automatic release_and_count(input int delay, output int edges);
        int pd_edge;
        int wrong;
        pd_edge = delay > SYNC_EDGES ? delay + SYNC_EDGES : 2 * SYNC_EDGES;
        @(negedge clk);
        rst_n = 1'b1;
        if (delay == 0) enable = 1'b1;
        edges = 0;
        wrong = 0;
        do begin
            if (edges == delay && delay != 0) begin
                @(negedge clk);
                enable = 1'b1;
            end
            next_edge();
            edges++;
            check_known("after reset release");
            if (pd !== (edges < pd_edge)) wrong++;
        end while (fast === 1'b1 && edges < TIMEOUT);
        check(wrong == 0, $sformatf("pd wrong on %0d of the %0d edges after reset release", wrong, edges));
    endtask

    task automatic check_power_up(input int edges, input string what);
        check(edges == 2 * SYNC_EDGES + hold_cycles,
              $sformatf("%s: fast falls %0d edges after release, expected %0d", what, edges,
                        2 * SYNC_EDGES + hold_cycles));
    endtask

    task automatic check_wake(input int edges, input string what);
        check(edges == SYNC_EDGES + hold_cycles,
              $sformatf("%s: fast falls %0d edges after enable rises, expected %0d", what, edges,
                        SYNC_EDGES + hold_cycles));
    endtask

    task automatic check_down(input string what);
        check(pd === 1'b1 && fast === 1'b1, {what, ": pd and fast high"});
    endtask

    // edges until fast falls, pd falling on the synchroniser's last one
    task automatic count_from_here(output int edges);
        int wrong;
        edges = 0;
        wrong = 0;
        do begin
            next_edge();
            edges++;
            check_known("waking");
            if (pd !== (edges < SYNC_EDGES)) wrong++;
        end while (fast === 1'b1 && edges < TIMEOUT);
        check(wrong == 0, $sformatf("pd wrong on %0d of the %0d edges after waking", wrong, edges));
    endtask

    int edges;
    int stopped_at;
    int expected;
    int measured;
    int wake_counts [4] = '{0, 1, 40, 255};
    real glitches [4] = '{2.0, 12.5, 20.0, 24.0};
    real glitch_widths [4] = '{1.0, 10.0, 4.5, 0.7};
    int enable_delays [4] = '{1, 2, 3, 6};

    initial begin
        // reset from power-up
        // rst_n starts unknown and falls at time 0, so the asynchronous reset
        // sees an edge as it would at power-up.
        rst_n = 1'b0;
        #3;
        check_known("reset asserted at power-up");
        check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1,
              "reset parks every segment, holds fast and powers down");
        repeat (5) next_edge();
        check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1, "reset ignores gain_code");

        // power-up hold with code 3 and a zero count at release
        fork
            release_and_count(0, edges);
            begin
                repeat (SYNC_EDGES + CODE_EDGES) @(posedge clk);
                #1;
                check({en4, en2, en1} === 3'b111, "code 3 applied on the second edge after the synchroniser");
                check(fast === 1'b1, "code change with settle_cycles 0 keeps the power-up hold");
            end
        join
        check_power_up(edges, "power-up with code 3 and settle_cycles 0");

        // decode with no hold
        for (int code = 0; code < 4; code++) begin
            for (int step = 0; step < 4; step++) begin
                if (step != code) begin
                    apply(2'(step), 8'd0);
                    code_edges();
                    apply(2'(code), 8'd0);
                    code_edges();
                    check({en4, en2, en1} === decode(2'(code)), $sformatf("decode of code %0d from %0d", code, step));
                    check(fast === 1'b0, $sformatf("no hold from %0d to %0d with settle_cycles 0", step, code));
                end
            end
        end

        // no hold without a change
        apply(2'd2, 8'd0);
        code_edges();
        apply(2'd2, 8'd40);
        repeat (3) next_edge();
        check(fast === 1'b0 && {en4, en2, en1} === 3'b011, "a steady code starts no hold");

        // hold lengths
        change_and_hold(2'd3, 8'd1, "settle_cycles 1");
        change_and_hold(2'd0, 8'd5, "settle_cycles 5");
        change_and_hold(2'd1, 8'd40, "settle_cycles 40");
        change_and_hold(2'd2, 8'd255, "settle_cycles 255");
        change_and_hold(2'd3, 8'd0, "settle_cycles 0");

        // reload during a hold
        apply(2'd0, 8'd40);
        code_edges();
        repeat (9) next_edge();
        apply(2'd3, 8'd40);
        code_edges();
        check({en4, en2, en1} === 3'b111, "reload: enables follow the second code");
        hold_length(measured);
        check(measured == 40, $sformatf("reload: hold of %0d cycles after the second change, expected 40", measured));

        // a shorter count never cuts a hold short
        apply(2'd1, 8'd30);
        code_edges();
        repeat (8) next_edge();
        apply(2'd2, 8'd5);
        code_edges();
        check(fast === 1'b1, "larger-of: hold continues after a change with a smaller count");
        hold_length(measured);
        check(measured == 20, $sformatf("larger-of: %0d cycles remained, expected 20", measured));

        // a longer count extends it
        apply(2'd0, 8'd10);
        code_edges();
        repeat (3) next_edge();
        apply(2'd3, 8'd50);
        code_edges();
        hold_length(measured);
        check(measured == 50, $sformatf("larger-of: hold of %0d cycles after the longer count, expected 50", measured));

        // changes close to the clock edge
        change_near_edge(2'd0, 8'd40, 1'b1, "code 0 just before an edge");
        change_near_edge(2'd3, 8'd40, 1'b0, "code 3 just after an edge");
        change_near_edge(2'd1, 8'd1, 1'b1, "code 1 just before an edge, one cycle");
        change_near_edge(2'd2, 8'd1, 1'b0, "code 2 just after an edge, one cycle");

        // power-down from a steady code
        apply(2'd2, 8'd0);
        code_edges();
        set_enable(1'b0);
        #1;
        check_down("enable low, before any edge");
        next_edge();
        check_down("enable low, on the first edge");
        check({en4, en2, en1} === 3'b011, "enable low: the enables keep their code");

        // the enables follow the code while powered down
        for (int code = 0; code < 4; code++) begin
            apply(2'(code), 8'd40);
            code_edges();
            check({en4, en2, en1} === decode(2'(code)), $sformatf("powered down: enables follow code %0d", code));
            check(pd === 1'b1 && fast === 1'b1, $sformatf("powered down: pd and fast high at code %0d", code));
        end

        // wake-up hold whatever settle_cycles holds, after a code change while down
        foreach (wake_counts[n]) begin
            apply(2'(n), 8'(wake_counts[n]));
            repeat (5) next_edge();
            check_known("powered down");
            wake_and_count(edges);
            check_wake(edges, $sformatf("wake-up to code %0d with settle_cycles %0d", n, wake_counts[n]));
            check({en4, en2, en1} === decode(2'(n)), $sformatf("code %0d after the wake-up", n));
            if (n < 3) set_enable(1'b0);
        end

        // enable low during a hold
        apply(2'd1, 8'd40);
        code_edges();
        repeat (10) next_edge();
        check(fast === 1'b1, "a hold runs before the power-down");
        set_enable(1'b0);
        #1;
        check_down("enable low during a hold");
        repeat (3) next_edge();
        wake_and_count(edges);
        check_wake(edges, "after enable low during a hold");

        // one cycle down
        set_enable(1'b0);
        next_edge();
        check_down("one cycle down");
        wake_and_count(edges);
        check_wake(edges, "after one cycle down");

        // enable toggled on successive edges never lets pd fall
        for (int n = 0; n < 7; n++) begin
            set_enable(n % 2 == 1);
            next_edge();
            check_down($sformatf("toggled enable, edge %0d", n));
        end
        wake_and_count(edges);
        check_wake(edges, "after enable toggled on successive edges");
        check({en4, en2, en1} === 3'b001, "code 1 after the toggles");

        // enable falls with the clock stopped and rises before it restarts
        apply(2'd3, 8'd0);
        code_edges();
        stop_clock();
        stopped_at = clock_edges;
        #40;
        enable = 1'b0;
        #1;
        check_down("enable low with the clock stopped");
        #200;
        check_down("clock stopped, enable low");
        enable = 1'b1;
        #100;
        check_down("enable high, clock still stopped");
        check({en4, en2, en1} === 3'b111, "clock stopped: the enables keep their code");
        check(clock_edges == stopped_at, $sformatf("%0d edges while the clock was stopped", clock_edges - stopped_at));
        start_clock();
        count_from_here(edges);
        check_wake(edges, "the clock restarted after enable rose");

        // a low glitch of enable between edges
        foreach (glitches[n]) begin
            apply(2'(n), 8'd40);
            code_edges();
            repeat (50) next_edge();
            @(posedge clk);
            #(glitches[n]);
            enable = 1'b0;
            #0.5;
            check_down($sformatf("a %0.1f ns glitch", glitch_widths[n]));
            #(glitch_widths[n] - 0.5);
            enable = 1'b1;
            #0.1;
            check_down($sformatf("after a %0.1f ns glitch", glitch_widths[n]));
            count_from_here(edges);
            check_wake(edges, $sformatf("a %0.1f ns glitch %0.1f ns after an edge", glitch_widths[n], glitches[n]));
        end

        // an unknown enable reaches pd
        apply(2'd2, 8'd0);
        code_edges();
        set_enable(1'bx);
        repeat (SYNC_EDGES) next_edge();
        check(pd === 1'bx, "unknown enable: pd unknown");
        repeat (5) next_edge();
        check(pd === 1'bx, "unknown enable: pd stays unknown");
        check({en4, en2, en1} === 3'b011, "unknown enable: the enables keep their code");
        set_enable(1'b0);
        #1;
        check_down("enable low after an unknown enable");
        check_known("enable low after an unknown enable");
        repeat (3) next_edge();
        wake_and_count(edges);
        check_wake(edges, "after an unknown enable");

        // asynchronous reset between edges
        apply(2'd2, 8'd0);
        next_edge();
        #5;
        rst_n = 1'b0;
        #1;
        check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1, "reset asserts without a clock edge");
        check_known("reset asserted during operation");

        // power-up hold ignores the programmed count
        gain_code     = 2'd0;
        settle_cycles = 8'd10;
        repeat (3) next_edge();
        release_and_count(0, edges);
        check_power_up(edges, "with settle_cycles 10");
        check({en4, en2, en1} === 3'b000, "code 0 after reset");

        // reset and enable low together, reset released first
        apply(2'd2, 8'd10);
        code_edges();
        @(negedge clk);
        rst_n  = 1'b0;
        enable = 1'b0;
        #1;
        check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1, "reset and enable low together");
        repeat (3) next_edge();
        @(negedge clk);
        rst_n = 1'b1;
        repeat (SYNC_EDGES + CODE_EDGES + 3) next_edge();
        check(pd === 1'b1 && fast === 1'b1, "reset released with enable low: still powered down");
        check({en4, en2, en1} === 3'b011, "reset released with enable low: the enables follow the code");
        wake_and_count(edges);
        check_wake(edges, "enable after the reset release");

        // enable first
        @(negedge clk);
        rst_n  = 1'b0;
        enable = 1'b0;
        repeat (3) next_edge();
        set_enable(1'b1);
        repeat (3) next_edge();
        check({en4, en2, en1} === 3'b000 && fast === 1'b1 && pd === 1'b1, "enable high during reset: still reset");
        release_and_count(0, edges);
        check_power_up(edges, "enable before the release");
        check({en4, en2, en1} === 3'b011, "code 2 after the release");

        // both released on the same falling edge
        @(negedge clk);
        rst_n  = 1'b0;
        enable = 1'b0;
        repeat (3) next_edge();
        release_and_count(0, edges);
        check_power_up(edges, "reset and enable released together");

        // enable after the release, before, on and after the edge that ends
        // reset's synchroniser
        foreach (enable_delays[n]) begin
            @(negedge clk);
            rst_n  = 1'b0;
            enable = 1'b0;
            repeat (3) next_edge();
            release_and_count(enable_delays[n], edges);
            expected = enable_delays[n] > SYNC_EDGES ? enable_delays[n] + SYNC_EDGES + hold_cycles
                                                     : 2 * SYNC_EDGES + hold_cycles;
            check(edges == expected, $sformatf("enable %0d cycles after the release: fast falls %0d edges later, expected %0d",
                                               enable_delays[n], edges, expected));
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "vga_control_tb failed");
        $finish;
    end

endmodule
