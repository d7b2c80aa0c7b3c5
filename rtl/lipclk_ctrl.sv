`timescale 1ns / 1ps

// Wake-up controller of the lipclk DLL, clocked by the reference. After
// power-on reset it presets the loop filter for four cycles, starts the line
// and the pump on a rising edge, arms the detector on the falling edge after
// it and raises clk_ready after eight quiet lock-window samples. Sleep stops
// everything at once without a clock and gates the clock of all but the three
// synchronisers, and a wake repeats the start without a preset once a preset
// has completed.
module lipclk_ctrl (
    input  logic clk,
    input  logic por_n,
    input  logic sleep,
    input  logic wide,
    output logic preset,
    output logic run,
    output logic pump_en,
    output logic pfd_en,
    output logic clk_ready
);

    localparam int PRESET_CYCLES = 4;
    localparam int SKIP_SAMPLES  = 2;
    localparam int QUIET_SAMPLES = 8;
    localparam int WIDE_SAMPLES  = 4;
    localparam int REARM_SAMPLES = 32;
    localparam int RUN_BITS      = $clog2(REARM_SAMPLES);

    // Power-on reset synchroniser
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge por_n)
        if (!por_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // Sleep synchroniser. Sleep (and power-on reset) sets it at once, so the
    // stop needs no clock, and it releases two rising edges after sleep falls.
    logic [1:0] sleep_sync;
    logic       sleep_set;
    logic       stop_n;

    assign sleep_set = sleep | ~por_n;

    always_ff @(posedge clk or posedge sleep_set)
        if (sleep_set) sleep_sync <= 2'b11;
        else           sleep_sync <= {sleep_sync[0], 1'b0};

    assign stop_n = rst_n & ~sleep_sync[1];

    // Lock-window synchroniser, falling edge
    logic [1:0] wide_sync;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) wide_sync <= 2'b00;
        else        wide_sync <= {wide_sync[0], wide};

    // Clock gate
    // The latch is open while clk is low, so the gate opens and closes only
    // in the low phase and gated_clk never carries a runt. stop_n rises just
    // after the rising edge that releases the sleep synchroniser, so the first
    // gated edge is the next rising edge, the one that starts the sequence.
    logic gate_open;
    logic gated_clk;

    always_latch
        if (!clk) gate_open <= stop_n;

    assign gated_clk = clk & gate_open;

    // Start sequence, rising edge. The flops leave reset only on a rising
    // edge of stop_n, and the state is idle while it is low, so the release
    // is safe.
    logic       preset_q;
    logic       preset_done;
    logic       active;
    logic [1:0] preset_count;
    logic       preset_last;

    assign preset_last = preset_q && preset_count == 2'(PRESET_CYCLES - 1);

    always_ff @(posedge gated_clk or negedge stop_n)
        if (!stop_n) begin
            preset_q     <= 1'b0;
            active       <= 1'b0;
            preset_count <= '0;
        end else if (!preset_q && !active) begin
            if (preset_done) active <= 1'b1;
            else             preset_q <= 1'b1;
        end else if (preset_q) begin
            preset_count <= preset_count + 2'd1;
            if (preset_last) begin
                preset_q <= 1'b0;
                active <= 1'b1;
            end
        end

    // Cleared by power-on reset alone, so a sleep during the first preset
    // leaves it clear and the next wake presets again
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)           preset_done <= 1'b0;
        else if (preset_last) preset_done <= 1'b1;

    // Detector enable, falling edge
    logic pfd_en_q;
    logic rearm;

    always_ff @(negedge gated_clk or negedge stop_n)
        if (!stop_n) pfd_en_q <= 1'b0;
        else         pfd_en_q <= active & ~rearm;

    // Lock qualification, one sample per falling edge while armed
    logic [1:0] skip_count;
    logic [2:0] sample_count;
    logic       wide_sample;
    logic       clk_ready_q;

    assign wide_sample = wide_sync[1];

    always_ff @(negedge gated_clk or negedge stop_n)
        if (!stop_n) begin
            skip_count   <= '0;
            sample_count <= '0;
            clk_ready_q  <= 1'b0;
        end else if (rearm) begin
            skip_count   <= '0;
            sample_count <= '0;
            clk_ready_q  <= 1'b0;
        end else if (pfd_en_q) begin
            if (skip_count != 2'(SKIP_SAMPLES)) begin
                skip_count <= skip_count + 2'd1;
            end else if (!clk_ready_q) begin
                if (wide_sample) begin
                    sample_count <= '0;
                end else if (sample_count == 3'(QUIET_SAMPLES - 1)) begin
                    sample_count <= '0;
                    clk_ready_q  <= 1'b1;
                end else begin
                    sample_count <= sample_count + 3'd1;
                end
            end else begin
                if (!wide_sample) begin
                    sample_count <= '0;
                end else if (sample_count == 3'(WIDE_SAMPLES - 1)) begin
                    sample_count <= '0;
                    clk_ready_q  <= 1'b0;
                end else begin
                    sample_count <= sample_count + 3'd1;
                end
            end
        end

    // Detector re-arm
    // A line that revives after vctrl has passed its lock point delivers each
    // t8b edge after its own t0b edge, so the detector pairs them the wrong way
    // round and drives vctrl to VDD with wide high. After REARM_SAMPLES wide
    // samples in a row we drop pfd_en for one cycle and arm again, so that the
    // detector's first pulse is a DN. The run is longer than any acquisition
    // from a line longer than one period, where that DN would be wrong.
    logic [RUN_BITS-1:0] wide_run;

    always_ff @(negedge gated_clk or negedge stop_n)
        if (!stop_n) begin
            wide_run <= '0;
            rearm    <= 1'b0;
        end else if (rearm) begin
            wide_run <= '0;
            rearm    <= 1'b0;
        end else if (pfd_en_q && skip_count == 2'(SKIP_SAMPLES)) begin
            wide_run <= wide_sample ? wide_run + 1'b1 : '0;
            rearm    <= wide_sample && wide_run == RUN_BITS'(REARM_SAMPLES - 1);
        end

    // Outputs
    // Sleep and power-on reset clear the pins through one gate as well as
    // through the flops' resets, because the synchroniser's set, stop_n and
    // the flops' reset-to-Q took 2.6 ns at slow on the routed netlist.
    assign preset    = preset_q & ~sleep_set;
    assign run       = active & ~sleep_set;
    assign pump_en   = active & ~sleep_set;
    assign pfd_en    = pfd_en_q & ~sleep_set;
    assign clk_ready = clk_ready_q & ~sleep_set;

endmodule
