`timescale 1ns / 1ps

module vga_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_code,
    input  logic [7:0] settle_cycles,
    input  logic       enable,
    output logic       en1,
    output logic       en2,
    output logic       en4,
    output logic       fast,
    output logic       pd
);

    // 4.0 us at 40 MHz, after power-up and wake-up alike, from the sizing rule
    // of the architecture's power-down section
    localparam logic [7:0] HOLD_CYCLES = 8'd160;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // enable synchroniser
    // enable's fall clears it without a clock, as reset does, so the clock may
    // stop with enable low. enable itself is shifted in, so that an unknown
    // enable reaches pd.
    logic       power_n;
    logic [1:0] enable_sync;

    assign power_n = enable & reset_n;

    always_ff @(posedge clk or negedge power_n) begin
        if (!power_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], enable};
    end

    assign pd = !enable_sync[1];

    // code register
    // Decode and change detection both read this one register, so a code that
    // moves near a clock edge reaches the enables and the counter together.
    logic [1:0] code;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) code <= 2'd0;
        else          code <= gain_code;
    end

    // code decode and change detection
    logic [2:0] wanted;
    logic       change;

    always_comb begin
        case (code)
            2'd0:    wanted = 3'b000;
            2'd1:    wanted = 3'b001;
            2'd2:    wanted = 3'b011;
            default: wanted = 3'b111;
        endcase
    end

    assign change = wanted != {en4, en2, en1};

    // segment enables, which follow the code in power-down too
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) {en4, en2, en1} <= 3'b000;
        else          {en4, en2, en1} <= wanted;
    end

    // hold counter
    logic [7:0] count;
    logic [7:0] remaining;
    logic [7:0] count_next;

    // A change loads the larger of the remaining count and settle_cycles, so a
    // change during the power-up hold can never cut it short.
    assign remaining  = (count != 8'd0) ? count - 8'd1 : 8'd0;
    assign count_next = (change && settle_cycles > remaining) ? settle_cycles : remaining;

    // power-down
    // The counter waits at the full hold while pd is high, so the hold starts
    // on the edge that lowers pd, whichever of reset and enable came last.
    // Selects rather than branches on pd let an unknown pd reach fast.
    always_ff @(posedge clk or negedge power_n) begin
        if (!power_n) begin
            count <= HOLD_CYCLES;
            fast  <= 1'b1;
        end else begin
            count <= pd ? HOLD_CYCLES : count_next;
            fast  <= pd | (count_next != 8'd0);
        end
    end

endmodule
