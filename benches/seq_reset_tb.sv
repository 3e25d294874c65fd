`timescale 1ps / 1fs

// Reset test of pp_seq: every flop starts unknown, and pd alone must clear the outputs.

module seq_reset_tb;

    localparam int HALF_PS = 8013;

    logic clk = 1'b0;
    logic strobe = 1'b0;
    logic pd = 1'b0;
    wire  bias_en, clear, fire, launch;

    pp_seq dut (
        .clk(clk), .strobe(strobe), .pd(pd),
        .bias_en(bias_en), .clear(clear), .fire(fire), .launch(launch)
    );

    always #(HALF_PS) clk = ~clk;

    // Outputs still X or Z, each counted once
    bit [3:0] unknown = 4'b0000;

    task automatic look(input string when);
        logic [3:0] value;
        string names [4];
        value = {bias_en, clear, fire, launch};
        names[3] = "bias_en";
        names[2] = "clear";
        names[1] = "fire";
        names[0] = "launch";
        for (int i = 0; i < 4; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknown[i] = 1'b1;
                $display("%0.3f ns: %s is %b %s", $realtime / 1000.0, names[i], value[i], when);
            end
        end
    endtask

    initial begin
        // Clock running on unknown flops, then pd in mid-cycle
        repeat (3) @(posedge clk);
        #3000;
        $display("%0.3f ns: outputs %b%b%b%b before pd", $realtime / 1000.0, bias_en, clear, fire, launch);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        #1000;
        look("with pd high");

        // Released with the clock running and no strobe
        #2000;
        pd = 1'b0;
        repeat (8) @(posedge clk);
        #1000;
        look("after pd fell");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
