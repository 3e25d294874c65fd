`timescale 1ps / 1fs

// Power-up test of pp_seq with pd tied low: the counter starts in each of its eight states

module seq_powerup_tb;

    localparam int HALF_PS = 8013;
    localparam int STROBES = 3;

    logic clk = 1'b0;
    logic strobe = 1'b0;
    logic pd = 1'b0;
    wire  bias_en, clear, fire, launch;

    pp_seq dut (
        .clk(clk), .strobe(strobe), .pd(pd),
        .bias_en(bias_en), .clear(clear), .fire(fire), .launch(launch)
    );

    // Counter state
    // seqbench.sh names the cell netlist's flops by defines, since synthesis numbers them.
`ifdef FLOP_COUNT_0
    wire [2:0] state = {dut.`FLOP_COUNT_2.Q, dut.`FLOP_COUNT_1.Q, dut.`FLOP_COUNT_0.Q};
`else
    wire [2:0] state = dut.count;
`endif

    // Expected rising edges of launch and fire over one start
    // A start in c0 or c1 finishes its slot, and one in c1 or c2 has fire or launch
    // high already, so that edge is not counted. The unused states 010 and 101 must
    // give exactly the strobes' own launches.
    function automatic int launches_from(input logic [2:0] start);
        return (start == 3'b001 || start == 3'b011) ? STROBES + 1 : STROBES;
    endfunction

    function automatic int fires_from(input logic [2:0] start);
        return (start == 3'b001) ? STROBES + 1 : STROBES;
    endfunction

    function automatic bit legal(input logic [2:0] value);
        return value !== 3'b010 && value !== 3'b101 && ^value !== 1'bx;
    endfunction

    always #(HALF_PS) clk = ~clk;

    int failures = 0;
    int launches = 0;
    int fires = 0;
    bit counting = 0;

    task automatic fail(input string what);
        failures++;
        $display("%0.3f ns: %s", $realtime / 1000.0, what);
    endtask

    always @(posedge launch) if (counting) launches++;
    always @(posedge fire) if (counting) fires++;

    // Every step of the counter, also the first one out of an unused state, changes
    // at most one bit and lands in the legal sequence. One report a start is enough.
    logic [2:0] last_state;
    bit         stepped_wrong;
    always @(posedge clk) begin
        if (counting) begin
            #1000;
            if (!stepped_wrong && !legal(state)) begin
                fail($sformatf("counter in %b one clk edge after %b", state, last_state));
                stepped_wrong = 1;
            end else if (!stepped_wrong && ((state ^ last_state) & ((state ^ last_state) - 3'd1)) != 3'b000) begin
                fail($sformatf("counter stepped from %b to %b", last_state, state));
                stepped_wrong = 1;
            end
            last_state = state;
        end
    end

    // The state is set with clk low, where the clock gate holds gated_clk low.
    // force takes no automatic variable, so the values pass through these two.
    logic [2:0] set_count;
    logic       set_awake;

    task automatic deposit(input logic [2:0] value, input logic awake);
        set_count = value;
        set_awake = awake;
`ifdef FLOP_COUNT_0
        // The kit's flops keep their state in a primitive, so it is clocked in
        // through forced D pins and a forced gated clock.
        force dut.`FLOP_COUNT_0.D = set_count[0];
        force dut.`FLOP_COUNT_1.D = set_count[1];
        force dut.`FLOP_COUNT_2.D = set_count[2];
        force dut.`FLOP_AWAKE.D = set_awake;
        force dut.gated_clk = 1'b0;
        #1 force dut.gated_clk = 1'b1;
        #1 force dut.gated_clk = 1'b0;
        #1;
        release dut.`FLOP_COUNT_0.D;
        release dut.`FLOP_COUNT_1.D;
        release dut.`FLOP_COUNT_2.D;
        release dut.`FLOP_AWAKE.D;
        release dut.gated_clk;
`else
        force dut.count = set_count;
        force dut.awake = set_awake;
        #1;
        release dut.count;
        release dut.awake;
`endif
        #1;
        if (state !== value) fail($sformatf("counter holds %b after setting %b", state, value));
    endtask

    task automatic start_from(input logic [2:0] value, input logic awake);
        @(negedge clk);
        #2000;
        deposit(value, awake);
        last_state = state;
        stepped_wrong = 0;
        launches = 0;
        fires = 0;
        counting = 1;

        // Settle, then one-cycle strobes 2 ns after the clk edge, eight cycles apart
        repeat (8) @(posedge clk);
        for (int k = 0; k < STROBES; k++) begin
            #2000 strobe = 1'b1;
            @(posedge clk);
            #2000 strobe = 1'b0;
            repeat (7) @(posedge clk);
        end
        repeat (2) @(posedge clk);
        #4000;
        counting = 0;

        if (launches != launches_from(value) || fires != fires_from(value))
            fail($sformatf("from %b (awake %b): %0d launches and %0d fires, expected %0d and %0d",
                           value, awake, launches, fires, launches_from(value), fires_from(value)));
        if (state !== 3'b000) fail($sformatf("from %b (awake %b): counter ends in %b, not idle", value, awake, state));
    endtask

    initial begin
        for (int awake = 0; awake < 2; awake++)
            for (int value = 0; value < 8; value++)
                start_from(value[2:0], awake[0]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
