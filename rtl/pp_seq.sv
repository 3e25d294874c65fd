// Bias sequencer for one pulse slot.
// A strobe opens the kit clock gate, and a small counter then walks through
// five gated clock edges: bias on at c0, launch at c2, both off at c3, idle
// and gate closed at c4. After power-down the bias is held on until the
// first slot's c3, so the first burst also has its bias on well before launch.

module pp_seq (
    input  logic clk,
    input  logic strobe,
    input  logic pd,
    output logic bias_en,
    output logic launch
);

    // State code, bit 0 is the bias and bit 2 the launch
    localparam logic [2:0] IDLE   = 3'b000;
    localparam logic [2:0] BIAS   = 3'b001;
    localparam logic [2:0] ARM    = 3'b011;
    localparam logic [2:0] FIRE   = 3'b111;
    localparam logic [2:0] TAIL   = 3'b010;

    logic [2:0] state;
    logic [2:0] state_next;
    logic       wake;
    logic       busy;
    logic       gated_clk;

    assign busy = |state;

    // Clock gate
    // Only the gate latch sees strobe. A flop on gated_clk would see strobe
    // fall before its own edge, which lags clk, so the counter simply
    // advances on every gated edge and never looks at strobe.
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(strobe | busy)
    );

    // Slot counter
    always_comb begin
        case (state)
            IDLE:    state_next = BIAS;
            BIAS:    state_next = ARM;
            ARM:     state_next = FIRE;
            FIRE:    state_next = TAIL;
            default: state_next = IDLE;
        endcase
    end

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) state <= IDLE;
        else    state <= state_next;
    end

    // Wake after power-down
    // Set by pd and cleared at the first c3, where bias bit and wake fall
    // together, so the OR below cannot glitch.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) wake <= 1'b1;
        else    wake <= wake & ~state[2];
    end

    // Outputs
    assign bias_en = state[0] | wake;
    assign launch  = state[2];

endmodule
