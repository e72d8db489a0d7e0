`timescale 1ns / 1ps

module vga_channel_model #(
    // defaults from the model bench at tt
    // array, one side
    parameter real C1A = 0.502e-12,
    parameter real C1B = 0.502e-12,
    parameter real C2 = 1.003e-12,
    parameter real C4 = 2.007e-12,
    parameter real CF = 0.501e-12,
    parameter real CP = 1.93e-12,

    // ota with its channel load, F_UNITY as A0 times the first pole
    parameter real A0 = 1070.0,
    parameter real F_UNITY = 339e6,
    parameter real F_P2 = 266e6,

    // feedback, one side
    parameter real RF = 22e6,
    parameter real RFAST = 200e3,

    // output offset and common-mode error at dc
    parameter real OFFSET = 0.0,
    parameter real CM_ERROR = 0.0,

    parameter real STEP_NS = 0.05
) (
    input  logic en1,
    input  logic en2,
    input  logic en4,
    input  logic fast,
    input  logic pd,
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    output real  voutp,
    output real  voutn
);

    localparam real PI = 3.141592653589793;
    localparam real STEP = STEP_NS * 1e-9;

    // All voltages below are differential. The summing node fed from inp
    // returns its feedback from outn, so the half circuit's output is the
    // negative of the channel's. The summing nodes rest at the OTA's offset,
    // which at dc reaches the output unamplified through Rf.
    localparam real VSUM = -OFFSET;

    real vin;
    real charge;
    real connected;
    real ideal;
    real beta;
    real vout;

    logic [2:0] enabled;
    logic [2:0] was_enabled;

    // second-order low-pass, bilinear, transposed direct form II
    real b0, b1, b2, a1, a2;
    real state1, state2;

    function automatic real segment_capacitance(input logic [2:0] enables);
        return C1A + (enables[0] ? C1B : 0.0) + (enables[1] ? C2 : 0.0) + (enables[2] ? C4 : 0.0);
    endfunction

    // charge on the summing node when Rf has carried it to rest
    function automatic real rest_charge(input real capacitance, input real input_voltage);
        return capacitance * (VSUM - input_voltage) + CP * VSUM;
    endfunction

    // closed loop A0 beta / ((1 + s/wa)(1 + s/wp2) + A0 beta), wa = w_unity / A0
    task automatic set_lowpass(input real feedback);
        real wa, wp2, k, d2, d1, d0, n0, norm;
        wa  = 2.0 * PI * F_UNITY / A0;
        wp2 = 2.0 * PI * F_P2;
        k   = 2.0 / STEP;
        d2  = 1.0 / (wa * wp2);
        d1  = 1.0 / wa + 1.0 / wp2;
        d0  = 1.0 + A0 * feedback;
        n0  = A0 * feedback;
        norm = d2 * k * k + d1 * k + d0;
        b0 = n0 / norm;
        b1 = 2.0 * n0 / norm;
        b2 = n0 / norm;
        a1 = (2.0 * d0 - 2.0 * d2 * k * k) / norm;
        a2 = (d2 * k * k - d1 * k + d0) / norm;
    endtask

    function automatic real lowpass(input real x);
        real y;
        y = b0 * x + state1;
        state1 = b1 * x - a1 * y + state2;
        state2 = b2 * x - a2 * y;
        return y;
    endfunction

    assign enabled = {en4 === 1'b1, en2 === 1'b1, en1 === 1'b1};

    initial begin
        vin         = 0.0;
        was_enabled = 3'b000;
        connected   = segment_capacitance(was_enabled);
        charge      = rest_charge(connected, vin);
        beta        = CF / (CF + connected + CP);
        set_lowpass(beta);
        ideal  = VSUM;
        vout   = VSUM * A0 * beta / (1.0 + A0 * beta);
        state2 = b2 * ideal - a2 * vout;
        state1 = b1 * ideal - a1 * vout + state2;
        vout   = -vout;
        voutp  = 0.0;
        voutn  = 0.0;

        forever begin
            #(STEP_NS);
            vin = vinp - vinn;

            // A segment that connects brings the charge of its top plate, held
            // at vcm while parked. The OTA's offset across it steps the output
            // by its capacitance over CF times the offset.
            if (enabled != was_enabled) begin
                charge    += (segment_capacitance(enabled & ~was_enabled) - C1A) * (0.0 - vin);
                charge    -= (segment_capacitance(was_enabled & ~enabled) - C1A) * (VSUM - vin);
                connected  = segment_capacitance(enabled);
                beta       = CF / (CF + connected + CP);
                set_lowpass(beta);
                was_enabled = enabled;
            end

            // Rf, and Rfast while fast is high, carry the charge to rest
            // with the time constant R CF
            begin
                real resistance, settled;
                resistance = (fast === 1'b1) ? RF * RFAST / (RF + RFAST) : RF;
                settled    = (pd === 1'b1) ? connected * (0.0 - vin) : rest_charge(connected, vin);
                charge += (settled - charge) * (1.0 - $exp(-STEP / (resistance * CF)));
            end

            // In power-down the clamps hold both outputs on vcm and the OTA
            // carries no offset, so the summing nodes follow the outputs.
            if (pd === 1'b1) begin
                state1 = 0.0;
                state2 = 0.0;
                vout   = 0.0;
            end else begin
                // ideal amplifier: the output balances the charge on the summing node
                ideal = VSUM + (connected * (VSUM - vin) + CP * VSUM - charge) / CF;

                // finite loop gain and bandwidth
                vout = -lowpass(ideal);
            end
            voutp = vcm + CM_ERROR + 0.5 * vout;
            voutn = vcm + CM_ERROR - 0.5 * vout;
        end
    end

endmodule
