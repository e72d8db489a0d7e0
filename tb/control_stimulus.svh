// clock, decode and stimulus shared by the controller's benches, included
// inside a module that declares clk, gain_code, settle_cycles, enable, pd,
// fast, TIMEOUT and a task check

always #(PERIOD / 2) clk = ~clk;

function automatic logic [2:0] decode(input logic [1:0] code);
    case (code)
        2'd0:    return 3'b000;
        2'd1:    return 3'b001;
        2'd2:    return 3'b011;
        default: return 3'b111;
    endcase
endfunction

// Inputs change on the falling edge and outputs are read 1 ns after the
// rising edge, so gain_code meets the controller as a synchronous input.
task automatic apply(input logic [1:0] code, input logic [7:0] cycles);
    @(negedge clk);
    gain_code     = code;
    settle_cycles = cycles;
endtask

task automatic next_edge();
    @(posedge clk);
    #1;
endtask

// gain_code is registered once, so the enables follow on the second edge
task automatic code_edges();
    repeat (CODE_EDGES) next_edge();
endtask

// enable is sampled on the clock like gain_code, so it too changes on the
// falling edge
task automatic set_enable(input logic on);
    @(negedge clk);
    enable = on;
endtask

// Edges from enable rising until fast falls. pd must fall on the first edge
// and stay low, whatever the count.
task automatic wake_and_count(output int edges);
    int powered;
    set_enable(1'b1);
    edges   = 0;
    powered = 0;
    do begin
        next_edge();
        edges++;
        if (pd === 1'b0) powered++;
    end while (fast === 1'b1 && edges < TIMEOUT);
    check(powered == edges, $sformatf("pd low on %0d of the %0d edges after enable rises", powered, edges));
endtask
