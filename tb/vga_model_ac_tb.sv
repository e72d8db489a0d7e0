`timescale 1ns / 1ps

module vga_model_ac_tb;

    `include "model_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = `STEP_NS;
    localparam real AMPLITUDE = 0.01;
    localparam real INPUT_CM = 0.6;
    localparam real VCM = 0.4;
    localparam int  SAMPLES_PER_CYCLE = 40;

    real vcm = VCM;
    logic fast = 1'b0;
    int finished = 0;

    // One lane a code, each with its own tone. A lane waits settle_ns, then
    // writes its input and output over whole cycles of its tone for the fit.
    for (genvar code = 0; code < 4; code++) begin : lane
        localparam int CODE = code;
        real vinp = INPUT_CM;
        real vinn = INPUT_CM;
        real voutp, voutn;
        real frequency;

        vga_channel_model #(
            .C1A(C1A), .C1B(C1B), .C2(C2), .C4(C4), .CF(CF), .CP(CP),
            .C_INPUT(C_INPUT), .R_SOURCE(R_SOURCE), .R_CONNECT(R_CONNECT), .R_PARK(R_PARK),
            .A0(A0), .F_UNITY(F_UNITY), .F_P2(F_P2),
            .RF(RF), .RF_BODY(RF_BODY), .RF_PIECES(RF_PIECES), .C_TAP(C_TAP), .RF_TAP(RF_TAP), .RFAST(RFAST),
            .OFFSET(OFFSET), .CM_ERROR(CM_ERROR), .STEP_NS(STEP_NS)
        ) model (
            .en1(CODE >= 1), .en2(CODE >= 2), .en4(CODE >= 3), .fast(fast), .pd(1'b0),
            .vinp(vinp), .vinn(vinn), .vcm(vcm),
            .voutp(voutp), .voutn(voutn)
        );

        // the source moves half a step away from the model's updates
        initial begin
            if (!$value$plusargs($sformatf("frequency%0d=%%f", CODE), frequency) || frequency <= 0.0)
                $fatal(1, "no frequency for code %0d", CODE);
            #(0.5 * STEP_NS);
            forever begin
                real tone;
                tone = 0.5 * AMPLITUDE * $sin(2.0 * PI * frequency * $realtime * 1e-9);
                vinp = INPUT_CM + tone;
                vinn = INPUT_CM - tone;
                #(STEP_NS);
            end
        end

        // Samples fall a quarter step after the model's updates, on a whole
        // number of steps, so that none races with an update.
        initial begin
            real settle_ns, interval_ns;
            int  cycles, samples, file;
            if (!$value$plusargs("settle_ns=%f", settle_ns) || !$value$plusargs("cycles=%d", cycles))
                $fatal(1, "settle_ns and cycles are needed");
            #0;
            interval_ns = STEP_NS * $ceil(1e9 / frequency / SAMPLES_PER_CYCLE / STEP_NS);
            samples = $rtoi($ceil(cycles * 1e9 / frequency / interval_ns));
            file = $fopen($sformatf("lane%0d.txt", CODE), "w");
            if (file == 0) $fatal(1, "cannot write lane%0d.txt", CODE);
            $fdisplay(file, "frequency %.12e", frequency);
            #(STEP_NS * $ceil(settle_ns / STEP_NS) + 0.25 * STEP_NS);
            for (int k = 0; k < samples; k++) begin
                $fdisplay(file, "%.12e %.12e %.12e", $realtime * 1e-9, vinp - vinn, voutp - voutn);
                #(interval_ns);
            end
            $fclose(file);
            finished++;
        end
    end

    initial begin
        int held;
        if ($value$plusargs("fast=%d", held)) fast = held != 0;
        wait (finished == 4);
        $finish;
    end

endmodule
