`timescale 1ns / 1ps

module vga_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int  RANDOM_RESETS = 16;
    localparam int  AFTER_RELEASE = 300;

    logic       clk;
    logic       rst_n;
    logic [1:0] gain_code;
    logic [7:0] settle_cycles;
    logic       enable;
    logic       en1, en2, en4, fast, pd;

    real vinp = 0.61;
    real vinn = 0.59;
    real vcm = 0.4;
    real voutp, voutn;

    int     samples = 0;
    int     unknowns = 0;
    bit     sampling = 1'b0;
    string  phase = "power-up";
    integer seed = 1;

    // With +undriven_enable enable is never driven, and pd must show it.
    bit undriven_enable;

    initial undriven_enable = $test$plusargs("undriven_enable");

    task automatic drive_enable(input logic level);
        if (!undriven_enable) enable = level;
    endtask

    vga_control dut (
        .clk(clk), .rst_n(rst_n), .gain_code(gain_code), .settle_cycles(settle_cycles), .enable(enable),
        .en1(en1), .en2(en2), .en4(en4), .fast(fast), .pd(pd)
    );

    vga_channel_model #(.OFFSET(10e-3)) model (
        .en1(en1), .en2(en2), .en4(en4), .fast(fast), .pd(pd),
        .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn)
    );

    // clock unknown for the first 5 ns
    initial begin
        clk = 1'bx;
        #5;
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Each bit is tested alone, since Icarus 13 evaluates $isunknown wrongly for
    // a concatenation.
    function automatic bit unknown_bit(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // NaN is unequal to itself, and an infinity less itself is NaN
    function automatic bit unknown_real(input real value);
        return value != value || value - value != 0.0;
    endfunction

    task automatic report(input bit unknown, input string name);
        if (unknown) begin
            unknowns++;
            $display("UNKNOWN at %0.3f ns: %s, %s", $realtime, name, phase);
        end
    endtask

    task automatic sample();
        samples++;
        report(unknown_bit(en1), "en1");
        report(unknown_bit(en2), "en2");
        report(unknown_bit(en4), "en4");
        report(unknown_bit(fast), "fast");
        report(unknown_bit(pd), "pd");
        report(unknown_real(voutp), "voutp");
        report(unknown_real(voutn), "voutn");
    endtask

    // sampling on both clock edges once reset has been asserted
    always @(posedge clk) if (sampling) begin
        #1;
        sample();
    end

    always @(negedge clk) if (sampling) sample();

    task automatic assert_reset(input string what);
        phase = what;
        rst_n = 1'b0;
        #0.5;
        sampling = 1'b1;
        sample();
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic offset_after_edge(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    initial begin
        // power-up with every input unknown
        #2;
        assert_reset("reset at power-up, clock and inputs unknown");
        #38;
        gain_code     = 2'd0;
        settle_cycles = 8'd40;
        drive_enable(1'b1);
        edges(4);
        @(negedge clk);
        rst_n = 1'b1;
        phase = "after the power-up reset";
        edges(AFTER_RELEASE);

        // during a hold
        @(negedge clk);
        gain_code = 2'd3;
        edges(12);
        #7.3;
        assert_reset("reset during a hold");
        @(negedge clk);
        gain_code = 2'd1;
        edges(3);
        offset_after_edge(PERIOD - 0.1);
        rst_n = 1'b1;
        phase = "after a reset during a hold, released just before an edge";
        edges(20);

        // during the power-up hold
        #9.1;
        assert_reset("reset during the power-up hold");
        edges(2);
        offset_after_edge(0.1);
        rst_n = 1'b1;
        phase = "after a reset during the power-up hold, released just after an edge";
        edges(AFTER_RELEASE);

        // on and near the clock edge
        @(negedge clk);
        gain_code     = 2'd2;
        settle_cycles = 8'd1;
        edges(3);
        @(posedge clk);
        assert_reset("reset on a rising edge");
        edges(2);
        @(posedge clk);
        rst_n = 1'b1;
        phase = "after a release on a rising edge";
        edges(10);

        offset_after_edge(PERIOD - 0.1);
        assert_reset("reset just before an edge");
        edges(1);
        offset_after_edge(0.1);
        rst_n = 1'b1;
        phase = "after a release just after an edge";
        edges(10);

        // a pulse shorter than a clock cycle
        offset_after_edge(3.0);
        assert_reset("a 1 ns reset pulse");
        #0.5;
        rst_n = 1'b1;
        phase = "after a 1 ns reset pulse";
        edges(AFTER_RELEASE);

        // power-down, with a reset inside it
        @(negedge clk);
        drive_enable(1'b0);
        phase = "powered down";
        edges(20);
        #4.2;
        assert_reset("reset while powered down");
        edges(3);
        offset_after_edge(0.1);
        rst_n = 1'b1;
        phase = "after a reset released while powered down";
        edges(20);
        @(negedge clk);
        drive_enable(1'b1);
        phase = "after the wake-up";
        edges(AFTER_RELEASE);

        // a 1 ns low glitch of enable between edges
        offset_after_edge(7.0);
        drive_enable(1'b0);
        phase = "a 1 ns glitch of enable";
        #1;
        drive_enable(1'b1);
        phase = "after a 1 ns glitch of enable";
        edges(AFTER_RELEASE);

        // reset and power-down together, enable released first
        offset_after_edge(6.0);
        drive_enable(1'b0);
        assert_reset("reset and power-down together");
        edges(3);
        @(negedge clk);
        drive_enable(1'b1);
        edges(2);
        offset_after_edge(PERIOD - 0.1);
        rst_n = 1'b1;
        phase = "after a release with enable high";
        edges(AFTER_RELEASE);

        // random times, codes, counts and enables
        for (int n = 0; n < RANDOM_RESETS; n++) begin
            @(negedge clk);
            gain_code     = 2'(pick(4));
            settle_cycles = 8'(pick(256));
            drive_enable(pick(4) != 0);
            edges(pick(300));
            offset_after_edge(pick(25000) / 1000.0);
            assert_reset($sformatf("random reset %0d", n));
            @(negedge clk);
            gain_code = 2'(pick(4));
            drive_enable(pick(4) != 0);
            edges(pick(5));
            offset_after_edge(pick(25000) / 1000.0);
            rst_n = 1'b1;
            phase = $sformatf("after random reset %0d", n);
        end
        edges(AFTER_RELEASE);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
