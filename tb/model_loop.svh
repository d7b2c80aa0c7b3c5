// Controller and core model joined at their pins, with the reference source, for the model benches

    real period = 10.0;
    real tcq = 0.0;

    logic refclk;
    logic ref_running = 1'b0;
    bit   reference_on = 1'b1;
    bit   reference_cut = 1'b0;
    logic por_n = 1'b0;
    logic sleep = 1'b0;
    logic wide_model;
    logic wide_forced = 1'b0;
    logic wide;
    logic preset_q, run_q, pump_en_q, pfd_en_q, clk_ready_q;
    logic preset, run, pump_en, pfd_en, clk_ready;

    // A bench may force wide at the controller's input, since a locked model seldom gives it
    assign wide = wide_model | wide_forced;

    lipclk_ctrl ctrl (
        .clk(refclk), .por_n(por_n), .sleep(sleep), .wide(wide),
        .preset(preset_q), .run(run_q), .pump_en(pump_en_q), .pfd_en(pfd_en_q),
        .clk_ready(clk_ready_q)
    );

    lipclk_model core (
        .refclk(refclk), .preset(preset), .run(run), .pump_en(pump_en), .pfd_en(pfd_en),
        .wide(wide_model)
    );

    // Flop clock-to-Q at the controller's pins, as in the transistor loop
    always @(preset_q)    preset    <= #(tcq) preset_q;
    always @(run_q)       run       <= #(tcq) run_q;
    always @(pump_en_q)   pump_en   <= #(tcq) pump_en_q;
    always @(pfd_en_q)    pfd_en    <= #(tcq) pfd_en_q;
    always @(clk_ready_q) clk_ready <= #(tcq) clk_ready_q;

    // Reference

    // A stopped reference skips its rising edges and comes back on the same
    // grid. A cut holds it low from any point of its period, so it may leave
    // or restart in a short high phase.
    assign refclk = ref_running && !reference_cut;

    function automatic real next_edge();
        return EDGE + period * $ceil(($realtime - EDGE) / period);
    endfunction

    initial begin
        wait (core.params_ready);
        period = core.period_ns;
        #(EDGE - $realtime);
        forever begin
            if (!reference_on) begin
                wait (reference_on);
                #(next_edge() - $realtime);
            end
            ref_running = 1'b1;
            #(period / 2.0);
            ref_running = 1'b0;
            #(period / 2.0);
        end
    end
