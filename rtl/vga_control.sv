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

    localparam logic [7:0] POWER_UP_CYCLES = 8'd255;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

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

    // hold counter
    logic [7:0] count;
    logic [7:0] remaining;
    logic [7:0] count_next;

    // A change loads the larger of the remaining count and settle_cycles, so a
    // change during the power-up hold can never cut it short.
    assign remaining  = (count != 8'd0) ? count - 8'd1 : 8'd0;
    assign count_next = (change && settle_cycles > remaining) ? settle_cycles : remaining;

    // power-down
    // While enable is low the channel is off and the counter waits at its full
    // count, so the first edge with enable high starts the same 255-cycle hold
    // as a reset release. The enables keep following the code throughout.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            {en4, en2, en1} <= 3'b000;
            count           <= POWER_UP_CYCLES;
            fast            <= 1'b1;
            pd              <= 1'b1;
        end else if (!enable) begin
            {en4, en2, en1} <= wanted;
            count           <= POWER_UP_CYCLES;
            fast            <= 1'b1;
            pd              <= 1'b1;
        end else begin
            {en4, en2, en1} <= wanted;
            count           <= count_next;
            fast            <= count_next != 8'd0;
            pd              <= 1'b0;
        end
    end

endmodule
