`timescale 1ns / 1ps

module vga_model_ac_tb;

    `include "model_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real FREQUENCY = 1e6;
    localparam real AMPLITUDE = 0.01;
    localparam real INPUT_CM = 0.6;
    localparam real VCM = 0.4;
    localparam real INPUT_STEP_NS = 0.1;
    localparam real SAMPLE_NS = 1.0;
    localparam int  SETTLE_CYCLES = 3;
    localparam int  FIT_CYCLES = 10;
    localparam real CYCLE_NS = 1e9 / FREQUENCY;
    localparam int  SAMPLES = FIT_CYCLES * $rtoi(CYCLE_NS / SAMPLE_NS);

    real vinp = INPUT_CM;
    real vinn = INPUT_CM;
    real vcm = VCM;

    // Input and samples sit between the model's steps, so neither races
    // with an update of the model.
    initial begin
        #(0.01);
        forever begin
            vinp = INPUT_CM + 0.5 * AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-9);
            vinn = INPUT_CM - 0.5 * AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-9);
            #(INPUT_STEP_NS);
        end
    end

    for (genvar code = 0; code < 4; code++) begin : lane
        localparam int CODE = code;
        real voutp, voutn;

        vga_channel_model #(
            .C1A(C1A), .C1B(C1B), .C2(C2), .C4(C4), .CF(CF), .CP(CP),
            .A0(A0), .F_UNITY(F_UNITY), .F_P2(F_P2),
            .RF(RF), .RFAST(RFAST), .OFFSET(OFFSET), .CM_ERROR(CM_ERROR)
        ) model (
            .en1(CODE >= 1), .en2(CODE >= 2), .en4(CODE >= 3), .fast(1'b0),
            .vinp(vinp), .vinn(vinn), .vcm(vcm),
            .voutp(voutp), .voutn(voutn)
        );

        // Least squares of sine, cosine, offset and slope over whole cycles.
        // The slope takes out the start-up term, which decays through Rf CF
        // over tens of cycles. The offset is orthogonal to the rest and drops out.
        initial begin
            real phase, slope_basis, output_voltage;
            real sin_sin, cos_cos, sin_slope, cos_slope, slope_slope;
            real sin_out, cos_out, slope_out;
            real slope, sine, cosine;
            sin_sin = 0.0;
            cos_cos = 0.0;
            sin_slope = 0.0;
            cos_slope = 0.0;
            slope_slope = 0.0;
            sin_out = 0.0;
            cos_out = 0.0;
            slope_out = 0.0;
            #(SETTLE_CYCLES * CYCLE_NS + 0.035);
            for (int k = 0; k < SAMPLES; k++) begin
                phase = 2.0 * PI * FREQUENCY * $realtime * 1e-9;
                slope_basis = (k - 0.5 * (SAMPLES - 1)) / SAMPLES;
                output_voltage = voutp - voutn;
                sin_sin += $sin(phase) * $sin(phase);
                cos_cos += $cos(phase) * $cos(phase);
                sin_slope += $sin(phase) * slope_basis;
                cos_slope += $cos(phase) * slope_basis;
                slope_slope += slope_basis * slope_basis;
                sin_out += $sin(phase) * output_voltage;
                cos_out += $cos(phase) * output_voltage;
                slope_out += slope_basis * output_voltage;
                #(SAMPLE_NS);
            end
            slope = (slope_out - sin_slope * sin_out / sin_sin - cos_slope * cos_out / cos_cos)
                  / (slope_slope - sin_slope * sin_slope / sin_sin - cos_slope * cos_slope / cos_cos);
            sine = (sin_out - sin_slope * slope) / sin_sin;
            cosine = (cos_out - cos_slope * slope) / cos_cos;
            $display("model_gain_db_code%0d = %.6f", CODE,
                     20.0 * $log10($sqrt(sine * sine + cosine * cosine) / AMPLITUDE));
        end
    end

    initial begin
        #((SETTLE_CYCLES + FIT_CYCLES) * CYCLE_NS + 1.0);
        $finish;
    end

endmodule
