`timescale 1ns / 1ps

// Reset test of lipclk_ctrl: no output may be unknown once por_n is low
module ctrl_reset_tb;

    logic clk = 1'b0;
    logic por_n;
    logic sleep = 1'b0;
    logic wide = 1'b0;
    logic preset, run, pump_en, pfd_en, clk_ready;

    lipclk_ctrl dut (
        .clk(clk), .por_n(por_n), .sleep(sleep), .wide(wide),
        .preset(preset), .run(run), .pump_en(pump_en), .pfd_en(pfd_en),
        .clk_ready(clk_ready)
    );

    always #5 clk = ~clk;

    // Stimulus after reset: start, a wide burst, a sleep and a wake
    // por_n leaves x at time zero, as a power-on reset does
    initial begin
        por_n = 1'b0;
        #33 por_n = 1'b1;
        #200 wide = 1'b1;
        #60 wide = 1'b0;
        #150 sleep = 1'b1;
        #47 sleep = 1'b0;
    end

    // Every output is sampled every 0.5 ns from the first picosecond
    logic [4:0] outputs;
    logic [4:0] unknown = '0;
    int samples = 0;

    assign outputs = {clk_ready, pfd_en, pump_en, run, preset};

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #0.001;
        repeat (1400) begin
            foreach (unknown[i]) begin
                if ($isunknown(outputs[i])) begin
                    if (!unknown[i]) $display("unknown output %0d at %0t", i, $time);
                    unknown[i] = 1'b1;
                end
            end
            samples++;
            #0.5;
        end

        $display("%0d samples, outputs checked: preset run pump_en pfd_en clk_ready", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0) $fatal(1, "unknown output after reset");
        $finish;
    end

endmodule
