`timescale 1ns / 1ps

module vga_channel_model #(
    // defaults are typical, with an ideal Rf, ideal switches and no source resistance

    // array, one side; CF is every coupling from the summing node to the output but Rf's
    parameter real C1A = 0.502e-12,
    parameter real C1B = 0.502e-12,
    parameter real C2 = 1.003e-12,
    parameter real C4 = 2.007e-12,
    parameter real CF = 0.502e-12,
    parameter real CP = 1.909e-12,

    // input node behind the source
    parameter real C_INPUT = 4.087e-12,
    parameter real R_SOURCE = 0.0,

    // one unit's switches, on
    parameter real R_CONNECT = 0.0,
    parameter real R_PARK = 0.0,

    // ota in its channel load; F_UNITY is A0 times the first pole, not the open loop's crossover
    parameter real A0 = 1071.0,
    parameter real F_UNITY = 339e6,
    parameter real F_P2 = 157e6,

    // feedback, one side: Rf as RF_PIECES pieces with RF_BODY spread over the
    // inner nodes, and C_TAP from node RF_TAP (counted from the summing node) to
    // the output. The two end halves belong to CP and to the output.
    parameter real RF = 22e6,
    parameter real RF_BODY = 0.0,
    parameter int  RF_PIECES = 8,
    parameter real C_TAP = 0.0,
    parameter int  RF_TAP = 2,
    parameter real RFAST = 200e3,

    // dc output offset and common-mode error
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
    localparam int  NODES = RF_BODY > 0.0 ? RF_PIECES - 1 : 0;

    // Voltages are differential, and the half circuit's output is the negative
    // of the channel's, because sum_p returns its feedback from outn. The
    // summing nodes rest at the ota's offset, which Rf passes at unity gain.
    localparam real VSUM = -OFFSET;

    real vin;
    real vsum;
    real charge;
    real connected;
    real ideal;
    real vout;

    // rf's nodes from the summing-node end, and both ends at the last move
    real rf_node [0:RF_PIECES];
    real rf_sum;
    real rf_out;

    real rf_charge;
    real rf_rate;
    int rf_steps;
    int rf_count;

    logic [2:0] enabled;
    logic [2:0] was_enabled;

    // closed-loop low-pass, bilinear, transposed direct form II
    localparam int ORDER = 5;
    real b [0:ORDER];
    real a [0:ORDER];
    real state [0:ORDER];

    // polynomials in s, lowest power first
    localparam logic [3:0] AMPLIFIER = 4'd0, SUMMING = 4'd1, CONNECTED = 4'd2, PARKED = 4'd3, INPUT = 4'd4;
    localparam logic [3:0] LEFT = 4'd5, RIGHT = 4'd6, DENOMINATOR = 4'd7, NUMERATOR = 4'd8, PRODUCT = 4'd9;
    real poly [0:9][0:ORDER];

    function automatic real segment_capacitance(input logic [2:0] enables);
        return C1A + (enables[0] ? C1B : 0.0) + (enables[1] ? C2 : 0.0) + (enables[2] ? C4 : 0.0);
    endfunction

    function automatic int segment_units(input logic [2:0] enables);
        return 1 + (enables[0] ? 1 : 0) + (enables[1] ? 2 : 0) + (enables[2] ? 4 : 0);
    endfunction

    // summing-node charge with Rf at rest
    function automatic real rest_charge(input real capacitance, input real input_voltage);
        return capacitance * (VSUM - input_voltage) + CP * VSUM;
    endfunction

    // coefficient of 1/z^index in (1 - 1/z)^power (1 + 1/z)^(order - power)
    function automatic real expansion(input int power, input int order, input logic [2:0] index);
        real term [0:ORDER];
        term[0] = 1.0;
        for (int i = 1; i <= ORDER; i++) term[i] = 0.0;
        for (int n = 0; n < order; n++)
            for (int i = ORDER; i >= 1; i--)
                term[i] = term[i] + ((n < power) ? -term[i - 1] : term[i - 1]);
        return term[index];
    endfunction

    task automatic line(input logic [3:0] result, input real constant, input real slope);
        for (int i = 0; i <= ORDER; i++) poly[result][i] = 0.0;
        poly[result][0] = constant;
        poly[result][1] = slope;
    endtask

    task automatic multiply(input logic [3:0] result, input logic [3:0] left, input logic [3:0] right);
        real term [0:ORDER];
        for (int i = 0; i <= ORDER; i++) term[i] = 0.0;
        for (int i = 0; i <= ORDER; i++)
            for (int j = 0; i + j <= ORDER; j++) term[i + j] += poly[left][i] * poly[right][j];
        for (int i = 0; i <= ORDER; i++) poly[result][i] = term[i];
    endtask

    // closed-loop gain with connected Cc, parked Cpk and the input's own Cpar on
    // the input node, and the ota A0 / P:
    //   A0 Cc Dp / ((Dp (1 + s R Cpar) + s R Cpk)(Cc P + Q Dc) + s R Cc Q Dp)
    //   P = (1 + s/wa)(1 + s/wp2), Q = (CP + CF) P + CF A0, Dc = 1 + s Rc Cc, Dp = 1 + s Rp Cpk
    // The low-pass is this gain over Cc / CF, which the charge balance supplies.
    task automatic set_lowpass(input logic [2:0] enables);
        real linked, parked, wa, wp2, k;
        int  units, order;
        linked = segment_capacitance(enables);
        parked = segment_capacitance(3'b111) - linked;
        units  = segment_units(enables);
        wa     = 2.0 * PI * F_UNITY / A0;
        wp2    = 2.0 * PI * F_P2;

        line(AMPLIFIER, 1.0, 1.0 / wa);
        line(PRODUCT, 1.0, 1.0 / wp2);
        multiply(AMPLIFIER, AMPLIFIER, PRODUCT);
        for (int i = 0; i <= ORDER; i++) poly[SUMMING][i] = (CP + CF) * poly[AMPLIFIER][i];
        poly[SUMMING][0] += CF * A0;
        line(CONNECTED, 1.0, R_CONNECT / units * linked);
        line(PARKED, 1.0, (units < 8) ? R_PARK / (8 - units) * parked : 0.0);
        line(INPUT, 1.0, R_SOURCE * (C_INPUT - segment_capacitance(3'b111)));

        multiply(LEFT, PARKED, INPUT);
        poly[LEFT][1] += R_SOURCE * parked;
        multiply(RIGHT, SUMMING, CONNECTED);
        for (int i = 0; i <= ORDER; i++) poly[RIGHT][i] += linked * poly[AMPLIFIER][i];
        multiply(DENOMINATOR, LEFT, RIGHT);
        multiply(PRODUCT, SUMMING, PARKED);
        for (int i = 0; i < ORDER; i++) poly[DENOMINATOR][i + 1] += R_SOURCE * linked * poly[PRODUCT][i];
        for (int i = 0; i <= ORDER; i++) poly[NUMERATOR][i] = A0 * CF * poly[PARKED][i];

        // bilinear, s = k (1 - 1/z) / (1 + 1/z), to the highest power present
        order = 0;
        for (int i = 1; i <= ORDER; i++) if (poly[DENOMINATOR][i] != 0.0) order = i;
        k = 2.0 / STEP;
        for (int i = 0; i <= ORDER; i++) begin
            a[i] = 0.0;
            b[i] = 0.0;
        end
        for (int power = 0; power <= order; power++)
            for (int i = 0; i <= ORDER; i++) begin
                a[i] += poly[DENOMINATOR][power] * (k ** power) * expansion(power, order, 3'(i));
                b[i] += poly[NUMERATOR][power] * (k ** power) * expansion(power, order, 3'(i));
            end
        for (int i = 0; i <= ORDER; i++) b[i] = b[i] / a[0];
        for (int i = ORDER; i >= 0; i--) a[i] = a[i] / a[0];
    endtask

    // unrolled, because the loop took most of the model's time in Icarus
    function automatic real lowpass(input real x);
        real y;
        y = b[0] * x + state[1];
        state[1] = b[1] * x - a[1] * y + state[2];
        state[2] = b[2] * x - a[2] * y + state[3];
        state[3] = b[3] * x - a[3] * y + state[4];
        state[4] = b[4] * x - a[4] * y + state[5];
        state[5] = b[5] * x - a[5] * y;
        return y;
    endfunction

    // filter at rest, input x and output y
    task automatic rest_lowpass(input real x, input real y);
        state[ORDER] = b[ORDER] * x - a[ORDER] * y;
        for (int i = ORDER - 1; i >= 1; i--) state[i] = b[i] * x - a[i] * y + state[i + 1];
    endtask

    function automatic real dc_gain_inverse();
        real numerator, denominator;
        numerator = 0.0;
        denominator = 0.0;
        for (int i = 0; i <= ORDER; i++) begin
            numerator += b[i];
            denominator += a[i];
        end
        return denominator / numerator;
    endfunction

    // Rfast and a bodiless Rf; an Rf with body brings its charge as its nodes move
    function automatic real feedback_current(input real sum_voltage, input real out_voltage);
        real current;
        current = (fast === 1'b1) ? (out_voltage - sum_voltage) / RFAST : 0.0;
        if (NODES == 0) return current + (out_voltage - sum_voltage) / RF;
        rf_node[0] = sum_voltage;
        rf_node[RF_PIECES] = out_voltage;
        return current;
    endfunction

    // Rf's inner nodes by the trapezoidal rule over the interval, solved down the
    // ladder and back, and the charge that the first piece brought the summing node
    task automatic move_rf_nodes(input real interval, output real sum_charge);
        real half, capacitance, sum_step;
        real diagonal [0:RF_PIECES];
        real right [0:RF_PIECES];
        sum_charge = 0.0;
        if (NODES == 0) return;
        sum_step = rf_node[1] - rf_sum;
        half = 0.5 * interval * RF_PIECES / RF;
        for (int i = 1; i <= NODES; i++) begin
            capacitance = RF_BODY / RF_PIECES + ((i == RF_TAP) ? C_TAP : 0.0);
            diagonal[i] = capacitance + 2.0 * half;
            right[i] = capacitance * rf_node[i] + half * (((i == 1) ? rf_sum : rf_node[i - 1]) - 2.0 * rf_node[i]
                     + ((i == NODES) ? rf_out : rf_node[i + 1]));
            if (i == RF_TAP) right[i] += C_TAP * (rf_node[RF_PIECES] - rf_out);
        end
        right[1] += half * rf_node[0];
        right[NODES] += half * rf_node[RF_PIECES];
        for (int i = 2; i <= NODES; i++) begin
            diagonal[i] -= half * half / diagonal[i - 1];
            right[i] += half * right[i - 1] / diagonal[i - 1];
        end
        rf_node[NODES] = right[NODES] / diagonal[NODES];
        for (int i = NODES - 1; i >= 1; i--) rf_node[i] = (right[i] + half * rf_node[i + 1]) / diagonal[i];
        sum_charge = half * (sum_step + rf_node[1] - rf_node[0]);
        rf_sum = rf_node[0];
        rf_out = rf_node[RF_PIECES];
    endtask

    assign enabled = {en4 === 1'b1, en2 === 1'b1, en1 === 1'b1};

    initial begin : run
        if (RF_PIECES < 1)
            $fatal(1, "vga_channel_model: rf needs at least one piece");
        if (C_TAP < 0.0 || (C_TAP > 0.0 && (NODES == 0 || RF_TAP < 1 || RF_TAP >= RF_PIECES)))
            $fatal(1, "vga_channel_model: the tap capacitor needs an inner node of rf with body capacitance");
        rf_steps = 1;
        if (NODES > 0) begin
            rf_steps = $rtoi(0.01 * (RF / RF_PIECES) * (RF_BODY / RF_PIECES) / STEP);
            if (rf_steps < 1) rf_steps = 1;
            // The nodes move every hundredth of a piece's time constant, because moving
            // them every step is slow, and the trapezoidal rule rings near it.
            if (STEP > 0.1 * (RF / RF_PIECES) * (RF_BODY / RF_PIECES))
                $fatal(1, "vga_channel_model: a step of %g ns is too long for rf's pieces", STEP_NS);
        end
        rf_count = 0;
        rf_rate = 0.0;

        vin         = 0.0;
        was_enabled = 3'b000;
        connected   = segment_capacitance(was_enabled);
        vsum        = VSUM;
        set_lowpass(was_enabled);

        // at rest, output on the summing node
        vout   = VSUM;
        ideal  = VSUM * dc_gain_inverse();
        charge = rest_charge(connected, vin) - CF * (ideal - VSUM);
        rest_lowpass(ideal, vout);
        for (int i = 0; i <= RF_PIECES; i++) rf_node[i] = VSUM;
        rf_sum = VSUM;
        rf_out = VSUM;
        voutp = 0.0;
        voutn = 0.0;

        forever begin
            #(STEP_NS);
            vin = vinp - vinn;

            // code change: a connecting segment brings its top plate's charge from vcm
            if (enabled != was_enabled) begin
                charge    += (segment_capacitance(enabled & ~was_enabled) - C1A) * (0.0 - vin);
                charge    -= (segment_capacitance(was_enabled & ~enabled) - C1A) * (VSUM - vin);
                connected  = segment_capacitance(enabled);
                set_lowpass(enabled);
                was_enabled = enabled;
            end

            // power-down: the summing nodes float on their charge
            if (pd === 1'b1) begin
                for (int i = 1; i <= ORDER; i++) state[i] = 0.0;
                vout = 0.0;
                vsum = (charge + connected * vin) / (connected + CF + CP);
            end else begin
                // Ideal output from the charge balance. Rf's charge since its last
                // move is taken at the last move's rate, so that the output does not
                // lag Rf's current by an interval.
                vsum  = VSUM;
                ideal = VSUM + (connected * (VSUM - vin) + CP * VSUM - charge - rf_rate * (rf_count + 1)) / CF;

                // finite loop gain and bandwidth
                vout = lowpass(ideal);
            end

            // feedback charge
            charge += STEP * feedback_current(vsum, vout);
            rf_count++;
            if (rf_count == rf_steps) begin
                move_rf_nodes(rf_steps * STEP, rf_charge);
                charge += rf_charge;
                rf_rate = rf_charge / rf_steps;
                rf_count = 0;
            end

            // outputs; the clamps hold both on vcm in power-down
            if (pd === 1'b1) begin
                voutp = vcm;
                voutn = vcm;
            end else begin
                voutp = vcm + CM_ERROR - 0.5 * vout;
                voutn = vcm + CM_ERROR + 0.5 * vout;
            end
        end
    end

endmodule
