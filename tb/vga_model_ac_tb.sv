`timescale 1ns / 1ps

// one code of one sweep: the model plays the sweep's period of tones from
// SWEEP.txt, settles, and writes one period of its input and output
module vga_model_ac_lane #(
    parameter string SWEEP = "band",
    parameter int    CODE = 0,
    parameter bit    FAST = 1'b0,
    parameter real   STEP_NS = 0.05,
    parameter int    SETTLE_STEPS = 0,
    parameter int    STRIDE = 1
) (
    output logic done
);

    `include "model_params.svh"

    localparam real INPUT_CM = 0.6;

    real stimulus [];
    real vinp = INPUT_CM;
    real vinn = INPUT_CM;
    real vcm = 0.4;
    real voutp, voutn;

    vga_channel_model #(
        .C1A(C1A), .C1B(C1B), .C2(C2), .C4(C4), .CF(CF), .CP(CP),
        .C_INPUT(C_INPUT), .R_SOURCE(R_SOURCE), .R_CONNECT(R_CONNECT), .R_PARK(R_PARK),
        .A0(A0), .F_UNITY(F_UNITY), .F_P2(F_P2),
        .RF(RF), .RF_BODY(RF_BODY), .RF_PIECES(RF_PIECES), .C_TAP(C_TAP), .RF_TAP(RF_TAP), .RFAST(RFAST),
        .OFFSET(OFFSET), .CM_ERROR(CM_ERROR), .STEP_NS(STEP_NS)
    ) model (
        .en1(CODE >= 1), .en2(CODE >= 2), .en4(CODE >= 3), .fast(FAST), .pd(1'b0),
        .vinp(vinp), .vinn(vinn), .vcm(vcm),
        .voutp(voutp), .voutn(voutn)
    );

    initial begin
        int  file, samples;
        real value;
        done = 1'b0;

        // stimulus
        file = $fopen({SWEEP, ".txt"}, "r");
        if (file == 0) $fatal(1, "no %s.txt", SWEEP);
        if ($fscanf(file, "%d", samples) != 1 || samples < STRIDE || samples % STRIDE != 0)
            $fatal(1, "%s.txt: no whole number of records in its period", SWEEP);
        stimulus = new[samples];
        for (int n = 0; n < samples; n++) begin
            if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s.txt: sample %0d is missing", SWEEP, n);
            stimulus[n] = value;
        end
        $fclose(file);

        // The input moves half a step before each update of the model, and the
        // record is taken a quarter step after it, so that neither races it.
        fork
            begin : drive
                #(0.5 * STEP_NS);
                forever
                    foreach (stimulus[n]) begin
                        vinp = INPUT_CM + 0.5 * stimulus[n];
                        vinn = INPUT_CM - 0.5 * stimulus[n];
                        #(STEP_NS);
                    end
            end
            begin
                file = $fopen($sformatf("%s_%0d.txt", SWEEP, CODE), "w");
                if (file == 0) $fatal(1, "cannot write %s_%0d.txt", SWEEP, CODE);
                #(STEP_NS * SETTLE_STEPS + 0.25 * STEP_NS);
                for (int k = 0; k < samples / STRIDE; k++) begin
                    $fdisplay(file, "%.15e %.15e %.15e", $realtime * 1e-9, vinp - vinn, voutp - voutn);
                    #(STEP_NS * STRIDE);
                end
                $fclose(file);

                // the model costs nothing more once its period is written
                disable drive;
                disable model.run;
                done = 1'b1;
            end
        join
    end

endmodule

module vga_model_ac_tb;

    `include "model_params.svh"

    logic [3:0] band_done, low_done, fast_done;

    for (genvar code = 0; code < 4; code++) begin : lane
        vga_model_ac_lane #(
            .SWEEP("band"), .CODE(code), .FAST(1'b0),
            .STEP_NS(BAND_STEP_NS), .SETTLE_STEPS(BAND_SETTLE_STEPS), .STRIDE(BAND_STRIDE)
        ) band (.done(band_done[code]));
        vga_model_ac_lane #(
            .SWEEP("low"), .CODE(code), .FAST(1'b0),
            .STEP_NS(LOW_STEP_NS), .SETTLE_STEPS(LOW_SETTLE_STEPS), .STRIDE(LOW_STRIDE)
        ) low (.done(low_done[code]));
        vga_model_ac_lane #(
            .SWEEP("fast"), .CODE(code), .FAST(1'b1),
            .STEP_NS(FAST_STEP_NS), .SETTLE_STEPS(FAST_SETTLE_STEPS), .STRIDE(FAST_STRIDE)
        ) fast (.done(fast_done[code]));
    end

    initial begin
        wait (&{band_done, low_done, fast_done});
        $finish;
    end

endmodule
