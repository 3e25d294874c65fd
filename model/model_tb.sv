`timescale 1ps / 1fs

// Model bench in Icarus: one isolated burst at each code of both ranges, sequenced as in a
// slot, with ant written at 1 ps steps over the same 6.2 ns span as the transistor sweep.

// model/model_bench.py sets every parameter from its fit at the corner, so the zero
// defaults are placeholders only.
module model_tb #(
    parameter real T0_LOW_PS      = 0.0,
    parameter real K_LOW_PSUA     = 0.0,
    parameter real T0_HIGH_PS     = 0.0,
    parameter real K_HIGH_PSUA    = 0.0,
    parameter real I_BASE_UA      = 0.0,
    parameter real I_STEP_UA      = 0.0,
    parameter real D_SHORT_PS     = 0.0,
    parameter real SWING_SHORT_MV = 0.0,
    parameter real D_LONG_PS      = 0.0,
    parameter real SWING_LONG_MV  = 0.0,
    parameter real LATENCY_PS     = 0.0
);

    localparam real CLOCK_PS = 16025.6;
    localparam int LEAD_PS = 200;
    localparam int RECORD_PS = 6200;

    logic       pd = 1'b0;
    logic       bias_en = 1'b0;
    logic       clear = 1'b0;
    logic       fire = 1'b0;
    logic       launch = 1'b0;
    logic       data = 1'b1;
    logic [3:0] code = 4'd0;
    logic       band = 1'b0;
    real        ant;
    int         bursts;
    int         errors;

    pp_model #(
        .T0_LOW_PS(T0_LOW_PS), .K_LOW_PSUA(K_LOW_PSUA),
        .T0_HIGH_PS(T0_HIGH_PS), .K_HIGH_PSUA(K_HIGH_PSUA),
        .I_BASE_UA(I_BASE_UA), .I_STEP_UA(I_STEP_UA),
        .D_SHORT_PS(D_SHORT_PS), .SWING_SHORT_MV(SWING_SHORT_MV),
        .D_LONG_PS(D_LONG_PS), .SWING_LONG_MV(SWING_LONG_MV),
        .LATENCY_PS(LATENCY_PS)
    ) dut (.*);

    task automatic record(input string name);
        int file;
        file = $fopen(name, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", name);
        repeat (RECORD_PS + 1) begin
            $fwrite(file, "%.6e %.9e\n", $realtime * 1.0e-12, ant);
            #1;
        end
        $fclose(file);
    endtask

    // one slot: c0 bias and clear, c1 fire, c2 launch, c3 bias and fire off, c4 launch off
    task automatic slot(input int range_value, input int code_value);
        band = range_value[0];
        code = code_value[3:0];
        #(CLOCK_PS);
        bias_en = 1'b1;
        clear = 1'b1;
        #(CLOCK_PS);
        clear = 1'b0;
        fire = 1'b1;
        #(CLOCK_PS - LEAD_PS);
        fork
            record($sformatf("model_r%0d_c%02d.txt", range_value, code_value));
            #(LEAD_PS) launch = 1'b1;
        join
        #(CLOCK_PS - LEAD_PS - RECORD_PS);
        bias_en = 1'b0;
        fire = 1'b0;
        #(CLOCK_PS);
        launch = 1'b0;
        #(CLOCK_PS);
    endtask

    initial begin
        // wake-up from time 0
        #(dut.WAKE_PS);
        for (int r = 0; r < 2; r++)
            for (int c = 0; c < 16; c++)
                slot(r, c);
        $display("model_tb: bursts = %0d, errors = %0d", bursts, errors);
        $finish;
    end

endmodule
