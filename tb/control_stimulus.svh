bit clock_running = 1'b1;
int clock_edges = 0;

// A stopped clock rests low, and it restarts with a rising edge on the same
// grid, so the period and phase never change.
always #(PERIOD / 2) clk = clock_running ? ~clk : 1'b0;

always @(posedge clk) clock_edges++;

task automatic stop_clock();
    @(negedge clk);
    clock_running = 1'b0;
endtask

task automatic start_clock();
    clock_running = 1'b1;
endtask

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

task automatic set_enable(input logic on);
    @(negedge clk);
    enable = on;
endtask

// Edges from enable rising until fast falls. pd must stay high until the
// synchroniser's last edge and low from then on, whatever the count.
task automatic wake_and_count(output int edges);
    int wrong;
    set_enable(1'b1);
    edges = 0;
    wrong = 0;
    do begin
        next_edge();
        edges++;
        if (pd !== (edges < SYNC_EDGES)) wrong++;
    end while (fast === 1'b1 && edges < TIMEOUT);
    check(wrong == 0, $sformatf("pd wrong on %0d of the %0d edges after enable rises", wrong, edges));
endtask
