// Slot sequencer of putpulse.
// A strobe opens the kit clock gate, and a three-bit Johnson counter then takes
// exactly six gated edges (c0 to c5) from idle back to idle, so no flop ever
// samples strobe. Each output decodes two adjacent counter bits, and a Johnson
// step changes one bit, so no output can glitch. The two unused states leave on
// the next clk edge without a launch, and after power-down the bias is held on
// until the first slot's c3 to give the first burst a settled bias.

module pp_seq (
    input  logic clk,
    input  logic strobe,
    input  logic pd,
    output logic bias_en,
    output logic clear,
    output logic fire,
    output logic launch
);

    // Counter states, 000 is idle
    //   c0 001  bias_en, clear
    //   c1 011  bias_en, fire
    //   c2 111  bias_en, fire, launch
    //   c3 110  launch
    //   c4 100
    //   c5 000
    // Unused states, reached only at power-up with pd low
    //   010 -> 000
    //   101 -> 100
    logic [2:0] count;
    logic [2:0] next;
    logic       busy;
    logic       awake;
    logic       wake;
    logic       gated_clk;

    // count[1] matters only in 010, which must leave without a strobe.
    assign busy = |count;

    // Clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(strobe | busy)
    );

    // Johnson counter
    // The plain shift {count[1:0], ~count[2]} runs 010 and 101 in a loop of their
    // own. Bit 1 is kept low after 101 and bit 2 set only on a majority, so both
    // unused states fall into the sequence by one bit, and no legal step changes.
    assign next = {(count[1] & count[0]) | (count[2] & (count[1] | count[0])),
                   count[0] & (count[1] | ~count[2]),
                   ~count[2] & (count[0] | ~count[1])};

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) count <= 3'b000;
        else    count <= next;
    end

    // Wake-up lead
    // awake rises at the first c1, while count[0] already holds bias_en high.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) awake <= 1'b0;
        else    awake <= awake | count[0];
    end

    // On entering pd, pd reaches the NOR directly and awake only after the
    // flop's reset delay, so wake never pulses high.
    assign wake = ~(pd | awake);

    // Outputs
    assign bias_en = count[0] | wake;
    assign clear   = count[0] & ~count[1];
    assign fire    = count[0] & count[1];
    assign launch  = count[1] & count[2];

endmodule
