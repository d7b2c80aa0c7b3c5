`timescale 1ns / 1fs

// Known answers of the lipclk model's equations, printed as "name = number"
module model_unit_tb;

    logic refclk = 1'b1;
    logic preset = 1'b0;
    logic run = 1'b0;
    logic pump_en = 1'b0;
    logic pfd_en = 1'b0;
    logic wide;

    lipclk_model core (
        .refclk(refclk), .preset(preset), .run(run), .pump_en(pump_en), .pfd_en(pfd_en),
        .wide(wide)
    );

    realtime t0_rise, t5_fall, t8_rise, up_rise, dn_rise;
    int      t0_edges = 0;
    int      t8_edges = 0;
    real     up_rise_v;

    always @(posedge core.t0b) begin
        t0_rise = $realtime;
        t0_edges++;
    end
    always @(negedge core.t5b) t5_fall = $realtime;
    always @(posedge core.t8b) begin
        t8_rise = $realtime;
        t8_edges++;
    end
    always @(posedge core.up) begin
        up_rise = $realtime;
        core.advance();
        up_rise_v = core.vctrl;
    end

    // vctrl 20 ns after up rose on a dead line, before the bench ends
    always @(posedge core.up)
        if (core.line_dead) begin
            #20.0 core.advance();
            if (core.up) $display("up_20ns_mv = %.6f", (core.vctrl - up_rise_v) * 1e3);
        end
    always @(posedge core.dn) dn_rise = $realtime;

    real     start;
    realtime ref_rise;

    task automatic set_vctrl(input real volts);
        core.advance();
        core.v = volts;
        core.advance();
    endtask

    task automatic cycle();
        #5.0 refclk = 1'b0;
        #5.0 refclk = 1'b1;
        ref_rise = $realtime;
    endtask

    initial begin
        wait (core.params_ready);

        // preset from an empty filter
        #10.0 preset = 1'b1;
        #5.0 preset = 1'b0;
        core.advance();
        $display("preset_5ns_v = %.6f", core.vctrl);

        // sleep leakage
        start = core.vctrl;
        #1000.0 core.advance();
        $display("leak_1us_mv = %.6f", (core.vctrl - start) * 1e3);

        // steps as the pump starts and stops
        start = core.vctrl;
        pump_en = 1'b1;
        #1.0 $display("step_wake_mv = %.4f", (core.vctrl - start) * 1e3);
        start = core.vctrl;
        pump_en = 1'b0;
        #1.0 $display("step_sleep_mv = %.4f", (core.vctrl - start) * 1e3);

        // line at the tables' lock point: run rises while ref is high
        set_vctrl(0.8713);
        run = 1'b1;
        repeat (3) cycle();
        #4.0;
        $display("t0_delay_ns = %.4f", t0_rise - ref_rise);
        $display("tap5_ns = %.4f", t5_fall - (t0_rise - 10.0));
        $display("line_delay_ns = %.4f", t8_rise - (t0_rise - 10.0));

        // detector armed on a short line: the first pulse is dn
        #1.0;
        set_vctrl(1.0);
        $display("wide_disarmed = %0d", wide);
        pump_en = 1'b1;
        pfd_en = 1'b1;
        #0.1 set_vctrl(1.0);
        repeat (2) cycle();
        #1.0 $display("first_dn_lead_ns = %.4f", up_rise - dn_rise);

        // nothing passes under the floor
        pfd_en = 1'b0;
        pump_en = 1'b0;
        #1.0 set_vctrl(core.vctrl_floor_v - 0.01);
        t0_edges = 0;
        repeat (3) cycle();
        $display("t0_edges_under_floor = %0d", t0_edges);

        // armed on a dead line: with a live pre-stage up sets and stays set.
        // The stages hold a stopped line's levels, t8b high, t5b low and t6b high.
        set_vctrl(0.3);
        core.stage[8:1] = 8'b10101010;
        #1.0;
        t0_edges = 0;
        t8_edges = 0;
        pump_en = 1'b1;
        pfd_en = 1'b1;
        up_rise = 0.0;
        repeat (4) cycle();
        $display("t0_edges_dead_line = %0d", t0_edges);
        $display("t8_edges_dead_line = %0d", t8_edges);
        $display("up_held = %0d", core.up);
        $display("t8b_dead_line = %0d", core.t8b);
        $display("wide_dead_line = %0d", wide);
        $finish;
    end

endmodule
