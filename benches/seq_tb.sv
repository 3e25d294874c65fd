`timescale 1ps / 1fs

// Self-checking testbench of pp_seq around the real-number model

module seq_tb #(
    parameter real STEP_PS = 1.0
);

    localparam int HALF_PS = 8013;
    localparam int IDLE = -1;
    localparam real WAKE_PS = 200000.0;

    // Stimulus
    logic       clk = 1'b0;
    logic       strobe = 1'b0;
    logic       pd = 1'b0;
    logic       data = 1'b0;
    logic [3:0] code = 4'd0;
    logic       band = 1'b0;

    wire        bias_en, clear, fire, launch;
    real        ant;
    int         bursts, errors;

    pp_seq dut (
        .clk(clk), .strobe(strobe), .pd(pd),
        .bias_en(bias_en), .clear(clear), .fire(fire), .launch(launch)
    );

    pp_model #(.STEP_PS(STEP_PS)) model (
        .pd(pd), .bias_en(bias_en), .clear(clear), .fire(fire), .launch(launch),
        .data(data), .code(code), .band(band),
        .ant(ant), .bursts(bursts), .errors(errors)
    );

    // Gated-edge lag of the clock gate
    // The kit's Verilog of sg13g2_lgcp_1 has zero delay, so a flop that samples strobe
    // on the gated clock would still read it in the clk edge's own time step. The SDF
    // gives the gate its 0.15 ns lag, and such a flop then misses strobe as the cells do.
    string sdf_file;
    initial begin
        if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
    end

    // Clock, 62.4 MHz
    longint edges = 0;
    real    last_rise = 0.0;
    always begin
        #(HALF_PS);
        edges++;
        last_rise = $realtime;
        clk = 1'b1;
        #(HALF_PS);
        clk = 1'b0;
    end

    // Failures
    int  failures = 0;
    bit  checking = 0;

    function automatic string now_text();
        return $sformatf("%0.3f ns", $realtime / 1000.0);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("%s: %s", now_text(), what);
    endtask

    // Reference of the slot steps
    // It follows clk, strobe and pd alone. step is -1 in idle, and k after the gated
    // edge ck (k = 0 to 4).
    int  step = IDLE;
    bit  bias_hold = 0;
    bit  expect_gated = 0;
    int  gated_count = 0;
    int  slots_started = 0;
    int  slots_done = 0;
    int  slots_broken = 0;
    int  expected_bursts = 0;
    int  expected_flags = 0;
    real pd_fell = 0.0;
    int  ones = 0;
    real launch_time = -1.0;
    bit  slot_sent = 0;
    bit  pd_moved = 0;
    int  changes [4];

    function automatic string step_name(input int value);
        if (value == IDLE) return "idle";
        return $sformatf("c%0d", value);
    endfunction

    function automatic logic [3:0] table_outputs(input int value);
        case (value)
            0:       return 4'b1100;
            1:       return 4'b1010;
            2:       return 4'b1011;
            3:       return 4'b0001;
            default: return 4'b0000;
        endcase
    endfunction

    always @(posedge clk) begin
        expect_gated = 0;
        gated_count = 0;
        pd_moved = 0;
        for (int i = 0; i < 4; i++) changes[i] = 0;
        if (pd !== 1'b0) begin
            step = IDLE;
        end else if (step != IDLE) begin
            expect_gated = 1;
            step++;
            if (step == 3) bias_hold = 0;
            if (step == 5) begin
                step = IDLE;
                slots_done++;
            end
        end else if (strobe === 1'b1) begin
            expect_gated = 1;
            step = 0;
            slots_started++;
        end
        // A one bit launched within the wake-up time of pd falling must be flagged by
        // the model. Launch follows this edge by under 1 ns, and no case comes that close.
        if (step == 2) begin
            slot_sent = (data === 1'b1);
            if (slot_sent) expected_bursts++;
            if (slot_sent && $realtime - pd_fell < WAKE_PS) expected_flags++;
        end
    end

    // Power-down, asynchronous
    always @(posedge pd) begin
        if (step != IDLE) slots_broken++;
        step = IDLE;
        bias_hold = 0;
        pd_moved = 1;
        #1;
        if (checking && {bias_en, clear, fire, launch} !== 4'b0000)
            fail($sformatf("pd asserted, outputs %b%b%b%b, expected 0000 at once",
                           bias_en, clear, fire, launch));
    end

    always @(negedge pd) begin
        pd_fell = $realtime;
        bias_hold = 1;
        pd_moved = 1;
        #1;
        if (checking && {bias_en, clear, fire, launch} !== 4'b1000)
            fail($sformatf("pd released, outputs %b%b%b%b, expected 1000 (bias lead) at once",
                           bias_en, clear, fire, launch));
    end

    // Gated edges
    always @(posedge dut.gated_clk) begin
        real lag;
        gated_count++;
        lag = $realtime - last_rise;
        if (checking && (lag < 100.0 || lag > 300.0))
            fail($sformatf("gated edge %0.0f ps after the clk edge, expected 150", lag));
    end

    // Output changes belong to a clk edge or a pd edge
    real last_pd_change = -1.0e9;
    always @(pd) last_pd_change = $realtime;

    task automatic output_moved(input int index, input string name);
        changes[index]++;
        if (!checking) return;
        if ($realtime - last_rise > 1000.0 && $realtime - last_pd_change > 1000.0)
            fail($sformatf("%s moved %0.3f ns after the clk edge", name, ($realtime - last_rise) / 1000.0));
    endtask

    always @(bias_en) output_moved(0, "bias_en");
    always @(clear)   output_moved(1, "clear");
    always @(fire)    output_moved(2, "fire");
    always @(launch)  output_moved(3, "launch");

    always @(posedge launch) launch_time = $realtime;

    // Inputs of the model are static while a slot runs
    always @(data or code or band) begin
        if (checking && step != IDLE) fail($sformatf("data, code or band changed at %s", step_name(step)));
    end

    // The model's only expected errors are the wake-up flags, each raised at its launch.
    always @(errors) begin
        if (errors > expected_flags)
            fail($sformatf("the model's error count rose to %0d, expected %0d wake-up flags", errors, expected_flags));
    end

    function automatic string output_name(input int index);
        case (index)
            0:       return "bias_en";
            1:       return "clear";
            2:       return "fire";
            default: return "launch";
        endcase
    endfunction

    // Check of each clk cycle, on the falling edge
    always @(negedge clk) begin
        logic [3:0] want, got;
        want = table_outputs(step);
        if (bias_hold) want[3] = 1'b1;
        got = {bias_en, clear, fire, launch};
        if (checking) begin
            for (int i = 0; i < 4; i++) begin
                if (got[3 - i] !== want[3 - i])
                    fail($sformatf("%s is %b at %s, expected %b", output_name(i), got[3 - i], step_name(step), want[3 - i]));
                if (!pd_moved && changes[i] > 1)
                    fail($sformatf("%s moved %0d times on one clk edge", output_name(i), changes[i]));
            end
            if (gated_count != (expect_gated ? 1 : 0))
                fail($sformatf("%0d gated edges at %s, expected %0d", gated_count, step_name(step), expect_gated ? 1 : 0));
            if (step == 3 && !pd_moved) check_burst();
        end
    end

    // One burst for every one-bit slot, one latency after launch
    task automatic check_burst();
        real latency;
        latency = model.LATENCY_PS;
        if (errors != expected_flags)
            fail($sformatf("the model counts %0d errors, expected %0d wake-up flags", errors, expected_flags));
        if (bursts != expected_bursts)
            fail($sformatf("the model counts %0d bursts, expected %0d", bursts, expected_bursts));
        // both times are rounded to the 1 fs precision, so they are compared within 0.01 ps
        else if (slot_sent && (model.last_start_ps - launch_time - latency > 0.01
                               || model.last_start_ps - launch_time - latency < -0.01))
            fail($sformatf("burst started %0.1f ps after launch, expected %0.1f",
                           model.last_start_ps - launch_time, latency));
    endtask

    // Stimulus helpers
    task automatic at_edge(input longint target, input int offset);
        while (edges < target) @(posedge clk);
        if (offset > 0) #(offset);
    endtask

    task automatic wait_idle(input int spare);
        do @(negedge clk); while (step != IDLE);
        repeat (spare) @(negedge clk);
    endtask

    // One slot from the next clk edge. busy_edge k >= 1 adds a one-cycle strobe
    // rising at ck, and 0 holds strobe for two cycles.
    task automatic slot(input bit value, input int offset, input int busy_edge = -1,
                        input int busy_offset = 0);
        longint start;
        start = edges + 1;
        at_edge(start, offset);
        data <= value;
        strobe <= 1'b1;
        at_edge(start + 1, offset);
        if (busy_edge != 0) strobe <= 1'b0;
        if (busy_edge == 0) begin
            at_edge(start + 2, offset);
            strobe <= 1'b0;
        end else if (busy_edge > 0) begin
            at_edge(start + 1 + busy_edge, busy_offset);
            strobe <= 1'b1;
            at_edge(start + 2 + busy_edge, busy_offset);
            strobe <= 1'b0;
        end
        if (value) ones++;
        wait_idle(3);
    endtask

    // A slot broken by pd at edge ck plus pd_offset, released cycles later
    task automatic slot_with_pd(input bit value, input int pd_edge, input int pd_offset,
                                input int cycles, input int release_offset);
        longint start;
        start = edges + 1;
        at_edge(start, 0);
        data <= value;
        strobe <= 1'b1;
        at_edge(start + 1, 0);
        strobe <= 1'b0;
        at_edge(start + 1 + pd_edge, pd_offset);
        pd <= 1'b1;
        if (cycles == 0) #(release_offset);
        else at_edge(start + 1 + pd_edge + cycles, release_offset);
        pd <= 1'b0;
        if (value && pd_edge >= 2) ones++;
        wait_idle(3);
    endtask

    task automatic set_channel(input logic [3:0] new_code, input logic new_band, input int offset);
        at_edge(edges + 1, offset);
        code <= new_code;
        band <= new_band;
    endtask

    // Directed cases
    task automatic directed();
        // Power-up, then the wake-up time
        at_edge(2, 3000);
        pd <= 1'b0;
        wait_idle(13);

        // First slot after pd, then plain slots, strobe at the edge and 8 ns after it
        slot(1, 0);
        slot(1, 8000);
        slot(0, 0);
        slot(0, 8000);
        slot(1, 100);

        // Code, range and data change between slots
        set_channel(4'd15, 1'b1, 0);
        slot(1, 0);
        set_channel(4'd0, 1'b1, 8000);
        slot(0, 0);
        slot(1, 4000);
        set_channel(4'd7, 1'b0, 2000);
        slot(1, 8000);
        set_channel(4'd8, 1'b0, 0);
        slot(1, 0);

        // Strobe while busy
        slot(1, 0, 0);
        for (int k = 1; k <= 4; k++) begin
            slot(1, 0, k, 0);
            slot(1, 8000, k, 8000);
        end

        // Back-to-back slots, the second strobe rising at c5
        begin
            longint start;
            start = edges + 1;
            at_edge(start, 0);
            data <= 1'b1;
            strobe <= 1'b1;
            at_edge(start + 1, 0);
            strobe <= 1'b0;
            at_edge(start + 6, 0);
            strobe <= 1'b1;
            at_edge(start + 7, 0);
            strobe <= 1'b0;
            ones += 2;
            wait_idle(3);
        end

        // pd entry and exit mid-slot, then a wake-up slot
        slot_with_pd(1, 0, 3000, 3, 5000);
        slot(1, 0);
        slot_with_pd(1, 1, 5000, 2, 100);
        slot(1, 8000);
        slot_with_pd(1, 2, 8000, 1, 8000);
        slot(1, 0);
        slot_with_pd(0, 3, 100, 4, 3000);
        slot(0, 0);
        slot(1, 0);
        slot_with_pd(1, 4, 4000, 2, 0);
        slot(1, 0);
        slot_with_pd(1, 1, 2000, 0, 3000);
        slot(1, 0);

        // Strobe in the cycle after pd falls
        at_edge(edges + 1, 1000);
        pd <= 1'b1;
        at_edge(edges + 3, 2000);
        pd <= 1'b0;
        slot(1, 0);
        slot(0, 0);
        slot(1, 0);
    endtask

    // Long PRF run: one slot a microsecond, fixed-seed bits, code and range
    int unsigned seed = 32'h2545_F491;

    function automatic int unsigned next_random();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    task automatic long_run(input int count);
        longint start;
        int offset;
        int unsigned draw;
        at_edge(2, 3000);
        pd <= 1'b0;
        wait_idle(4);
        for (int k = 1; k <= count; k++) begin
            // strobe on the first clk edge after k us
            start = (longint'(k) * 1_000_000 + 3 * HALF_PS - 1) / (2 * HALF_PS);
            draw = next_random();
            offset = (draw[1:0] == 2'b00) ? 0 : 100 + draw[15:2] % 7901;

            // channel in the gap, bit with the strobe
            if (draw[18:17] == 2'b00) begin
                at_edge(start - 20, offset);
                code <= draw[22:19];
                band <= draw[23];
            end else if (draw[18:16] == 3'b010) begin
                at_edge(start - 20, offset);
                code <= draw[22:19];
            end

            at_edge(start, offset);
            data <= draw[24];
            strobe <= 1'b1;
            at_edge(start + 1, offset);
            strobe <= 1'b0;
            if (draw[24]) ones++;
            at_edge(start + 8, 0);
        end
        wait_idle(3);
    endtask

    // Run
    initial begin
        int count;
        real limit_ps;
        if (!$value$plusargs("slots=%d", count)) count = 0;
        limit_ps = (count > 0) ? (count + 10) * 1.0e6 : 1.0e8;
        fork
            begin
                #(limit_ps);
                fail("the run did not finish");
                $fatal(1, "watchdog");
            end
        join_none

        #100;
        pd = 1'b1;
        #900;
        checking = 1;
        if (count > 0) long_run(count);
        else directed();
        checking = 0;

        if (slots_done + slots_broken != slots_started)
            fail($sformatf("%0d slots started, %0d finished and %0d broken by pd",
                           slots_started, slots_done, slots_broken));
        if (bursts != ones)
            fail($sformatf("the model counts %0d bursts for %0d one bits", bursts, ones));
        if (errors != expected_flags)
            fail($sformatf("the model counts %0d errors in all, expected %0d wake-up flags", errors, expected_flags));

        $display("slots = %0d", slots_done);
        $display("bursts = %0d", bursts);
        $display("wake_flags = %0d", expected_flags);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
