`timescale 1ps / 1fs

// Real-number model of putpulse, from the slot controls to the voltage at ant.
// A launch that passes the OOK switch (data high) while fire and the bias are on
// starts a burst one latency later: 24 windows of one cell delay each, pulling ant
// down first, with the cell delay from the fitted law d = t0 + k/I of the range and
// I the bank current at the code. A zero bit leaves ant at 0, and every launch that
// the circuit could not turn into a clean burst is counted in errors.

module pp_model #(
    // Defaults are the typ fit of the model bench (line and bank extracted).
    // The bench passes each corner its own fit.

    // delay law of each range, d = t0 + k/I
    parameter real T0_LOW_PS    = 32.73,
    parameter real K_LOW_PSUA   = 669.8,
    parameter real T0_HIGH_PS   = 25.67,
    parameter real K_HIGH_PSUA  = 436.3,

    // vbn diode current, I = base + step * code
    parameter real I_BASE_UA    = 10.291,
    parameter real I_STEP_UA    = 0.6438,

    // swing at ant against the cell delay, straight between the two ends of the range
    parameter real D_SHORT_PS   = 47.35,
    parameter real SWING_SHORT_MV = 119.2,
    parameter real D_LONG_PS    = 97.60,
    parameter real SWING_LONG_MV  = 194.9,

    // launch edge to the start of the first window (g0 rising), mean of the two ends
    parameter real LATENCY_PS   = 279.4,

    // least bias-on time before a launch, from c0 to c2 with margin
    parameter real BIAS_LEAD_PS = 30000.0,

    // least time from pd falling, or from time 0, to a launch (the datasheet's wake-up)
    parameter real WAKE_PS      = 200000.0,

    // output sample step
    parameter real STEP_PS      = 1.0
) (
    input  logic       pd,
    input  logic       bias_en,
    input  logic       clear,
    input  logic       fire,
    input  logic       launch,
    input  logic       data,
    input  logic [3:0] code,
    input  logic       band,
    output real        ant,
    output int         bursts,
    output int         errors
);

    localparam int WINDOWS = 24;

    real bias_since;
    real woken_at;
    real last_delay_ps;
    real last_swing_mv;
    real last_start_ps;
    bit  sending;

    // Delay law and swing
    function automatic real bank_current_ua(input logic [3:0] value);
        return I_BASE_UA + I_STEP_UA * value;
    endfunction

    function automatic real cell_delay_ps(input logic [3:0] value, input logic high);
        real current;
        current = bank_current_ua(value);
        return high ? T0_HIGH_PS + K_HIGH_PSUA / current
                    : T0_LOW_PS + K_LOW_PSUA / current;
    endfunction

    function automatic real swing_mv(input real delay);
        real share;
        share = (delay - D_SHORT_PS) / (D_LONG_PS - D_SHORT_PS);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return SWING_SHORT_MV + share * (SWING_LONG_MV - SWING_SHORT_MV);
    endfunction

    function automatic real centre_ghz(input logic [3:0] value, input logic high);
        return 1.0e3 / (2.0 * cell_delay_ps(value, high));
    endfunction

    // Faults the circuit cannot ride through
    task automatic flag(input string reason);
        errors++;
        $display("pp_model: %0.3f ns: %s", $realtime / 1000.0, reason);
    endtask

    initial begin
        ant = 0.0;
        bursts = 0;
        errors = 0;
        sending = 0;
        bias_since = -1.0;
        woken_at = 0.0;
        last_delay_ps = 0.0;
        last_swing_mv = 0.0;
        last_start_ps = 0.0;
    end

    // Bias on time
    always @(bias_en or pd) begin
        if (bias_en === 1'b1 && pd === 1'b0) begin
            if (bias_since < 0.0) bias_since = $realtime;
        end else begin
            bias_since = -1.0;
        end
    end

    // Wake-up
    // pd parks the bias nodes at their rails, and they take the wake-up time to come
    // back however long bias_en has been high.
    always @(negedge pd) woken_at = $realtime;

    // OOK switch
    // data is static while the line runs, so a change with launch high is a glitch on xin.
    always @(data) begin
        if (launch === 1'b1) flag("data changed while launch was high");
    end

    always @(code or band) begin
        if (sending) flag("code or range changed during a burst");
    end

    // Launch
    always @(posedge launch) begin
        if (data !== 1'b1) begin
            if (data !== 1'b0) flag("launch with data unknown");
        end else if (pd !== 1'b0) begin
            flag("launch in power-down");
        end else if (fire !== 1'b1) begin
            flag("launch without fire");
        end else if (bias_en !== 1'b1 || bias_since < 0.0) begin
            flag("launch without bias");
        end else if (clear !== 1'b0) begin
            flag("launch while the range plates are cleared");
        end else if (^code === 1'bx || ^band === 1'bx) begin
            flag("launch with code or range unknown");
        end else if (sending) begin
            flag("launch during a burst");
        end else begin
            if ($realtime - woken_at < WAKE_PS) flag("launch before the wake-up time after pd fell");
            else if ($realtime - bias_since < BIAS_LEAD_PS) flag("launch before the bias has settled");
            // Forked, so a second launch edge during the burst reaches the check above.
            fork
                send();
            join_none
        end
    end

    // Return edge
    // fire must fall before launch does, or the return edge reaches ant as a ghost burst.
    always @(negedge launch) begin
        if (data === 1'b1 && fire === 1'b1) flag("launch fell while fire was high");
    end

    // Burst
    // The footer and header cut the stacks off where fire falls, so the burst ends there.
    task automatic send();
        real delay, swing, start, elapsed, span;
        delay = cell_delay_ps(code, band);
        swing = swing_mv(delay);
        span = WINDOWS * delay;
        sending = 1;
        #(LATENCY_PS);
        start = $realtime;
        last_delay_ps = delay;
        last_swing_mv = swing;
        last_start_ps = start;
        elapsed = 0.0;
        while (elapsed < span) begin
            if (fire !== 1'b1 || bias_en !== 1'b1 || pd !== 1'b0) begin
                flag("burst cut short");
                break;
            end
            ant = -0.5e-3 * swing * $sin(3.14159265358979 * elapsed / delay);
            #(STEP_PS);
            elapsed = $realtime - start;
        end
        ant = 0.0;
        sending = 0;
        if (elapsed >= span) bursts++;
    endtask

endmodule
