`timescale 1ns / 1ps

// Self-checking testbench of lipclk_ctrl
module ctrl_tb;

    localparam real PERIOD = 10.0;

    logic clk = 1'b0;
    logic clk_on = 1'b1;
    logic por_n;
    logic sleep = 1'b0;
    logic wide = 1'b0;
    logic preset, run, pump_en, pfd_en, clk_ready;

    real phases[5] = '{0.5, 2.5, 5.0, 7.5, 9.5};

    int passed = 0;
    int failed = 0;

    lipclk_ctrl dut (
        .clk(clk), .por_n(por_n), .sleep(sleep), .wide(wide),
        .preset(preset), .run(run), .pump_en(pump_en), .pfd_en(pfd_en),
        .clk_ready(clk_ready)
    );

    always begin
        #(PERIOD / 2);
        if (clk_on) clk = ~clk;
    end

    // Checks

    function automatic void check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (preset %b run %b pump_en %b pfd_en %b clk_ready %b)",
                     $time, what, preset, run, pump_en, pfd_en, clk_ready);
        end
    endfunction

    task automatic expect_outputs(input logic p, input logic r, input logic e, input logic k,
                                  input string what);
        check(preset === p && run === r && pump_en === r && pfd_en === e && clk_ready === k, what);
    endtask

    task automatic rise(input int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic fall(input int count = 1);
        repeat (count) @(negedge clk);
        #1;
    endtask

    // Edge discipline: preset, run and pump_en move on the rising edge, pfd_en
    // and clk_ready on the falling edge, apart from the clear by sleep or reset
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(preset or run or pump_en)
        if ($realtime != last_rise && sleep !== 1'b1 && por_n !== 1'b0)
            check(1'b0, "preset, run or pump_en moved away from a rising edge");

    always @(pfd_en or clk_ready)
        if ($realtime != last_fall && sleep !== 1'b1 && por_n !== 1'b0)
            check(1'b0, "pfd_en or clk_ready moved away from a falling edge");

    // Gated clock: no rising edge in sleep, and every pulse as wide as the
    // reference's, so the gate never cuts a runt. A gated high phase may
    // outlast the reference's when the reference stops high in sleep.
    realtime last_gated_rise = -1.0;
    realtime last_gated_fall = -1.0;
    int gated_rises = 0;

    always @(posedge dut.gated_clk) begin
        if (sleep === 1'b1)
            check(1'b0, "gated clock rose in sleep");
        if ($realtime - last_gated_fall < PERIOD / 2 - 0.001)
            check(1'b0, "gated clock low for less than half a period");
        last_gated_rise = $realtime;
        gated_rises++;
    end

    always @(negedge dut.gated_clk) begin
        if ($realtime - last_gated_rise < PERIOD / 2 - 0.001)
            check(1'b0, "gated clock high for less than half a period");
        last_gated_fall = $realtime;
    end

    // Sequences

    // Cold start from power-on reset released 3 ns after a rising edge
    task automatic cold_start();
        por_n = 1'b0;
        sleep = 1'b0;
        rise(3);
        expect_outputs(0, 0, 0, 0, "quiet in power-on reset");
        #2 por_n = 1'b1;
        rise(2);
        expect_outputs(0, 0, 0, 0, "nothing before both synchronisers release");
        for (int cycle = 0; cycle < 4; cycle++) begin
            rise();
            expect_outputs(1, 0, 0, 0, $sformatf("preset in cycle %0d", cycle + 1));
        end
        rise();
        expect_outputs(0, 1, 0, 0, "preset drops as run and pump_en rise");
        fall();
        expect_outputs(0, 1, 1, 0, "pfd_en on the falling edge after run");
    endtask

    // With pfd_en just risen and wide low, clk_ready rises on the tenth falling
    // edge: two skipped samples and eight quiet ones.
    task automatic expect_ready_after_arming(input string what);
        fall(9);
        check(clk_ready === 1'b0, {what, ": clk_ready low after nine falling edges"});
        fall();
        check(clk_ready === 1'b1, {what, ": clk_ready high on the tenth falling edge"});
    endtask

    // Wake with sleep dropped at the given phase; run rises on the third
    // rising edge, after the two synchroniser stages.
    // The gated clock starts again on the third rising edge.
    task automatic wake(input real phase, input bit with_preset);
        int rises_asleep;

        @(posedge clk);
        #(phase) sleep = 1'b0;
        rises_asleep = gated_rises;
        rise(2);
        expect_outputs(0, 0, 0, 0, "wake: nothing before the synchroniser releases");
        check(gated_rises == rises_asleep, "wake: gated clock still before the synchroniser releases");
        rise();
        check(gated_rises == rises_asleep + 1 && last_gated_rise == $realtime - 1.0,
              "wake: gated clock rises with the third rising edge");
        if (with_preset) begin
            for (int cycle = 0; cycle < 4; cycle++) begin
                expect_outputs(1, 0, 0, 0, $sformatf("wake: preset in cycle %0d", cycle + 1));
                rise();
            end
        end
        expect_outputs(0, 1, 0, 0, "wake: run and pump_en start");
        fall();
        check(last_gated_fall == $realtime - 1.0, "wake: gated clock falls with the reference");
        expect_outputs(0, 1, 1, 0, "wake: pfd_en on the next falling edge");
    endtask

    // Sleep raised at the given phase after a rising edge clears every output
    // within a picosecond, and the reference then stops for 200 ns.
    task automatic sleep_at(input real phase);
        int rises_awake;

        @(posedge clk);
        #(phase) sleep = 1'b1;
        rises_awake = gated_rises;
        #0.001;
        expect_outputs(0, 0, 0, 0, $sformatf("sleep at %.1f ns clears at once", phase));
        clk_on = 1'b0;
        #200;
        expect_outputs(0, 0, 0, 0, "outputs stay low with the reference stopped");
        clk_on = 1'b1;
        rise(5);
        expect_outputs(0, 0, 0, 0, "outputs stay low in sleep");
        check(gated_rises == rises_awake, "gated clock still in sleep");
    endtask

    // Lock qualification: wide high for twenty samples, then quiet. The
    // synchroniser delays each sample by two falling edges.
    task automatic wide_then_quiet();
        @(posedge clk) #1 wide = 1'b1;
        fall(20);
        check(clk_ready === 1'b0, "clk_ready low while wide is high");
        @(posedge clk) #1 wide = 1'b0;
        fall(9);
        check(clk_ready === 1'b0, "clk_ready low after seven quiet samples");
        fall();
        check(clk_ready === 1'b1, "clk_ready high after eight quiet samples");
    endtask

    // Three wide samples keep clk_ready and four drop it
    task automatic wide_drops_ready();
        @(posedge clk) #1 wide = 1'b1;
        fall(3);
        @(posedge clk) #1 wide = 1'b0;
        fall(8);
        check(clk_ready === 1'b1, "three wide samples keep clk_ready");
        @(posedge clk) #1 wide = 1'b1;
        fall(5);
        check(clk_ready === 1'b1, "clk_ready held after three of four wide samples");
        fall();
        check(clk_ready === 1'b0, "four wide samples drop clk_ready");
    endtask

    // The count starts again, and one wide sample in it restarts it
    task automatic interrupted_count();
        @(posedge clk) #1 wide = 1'b0;
        fall(5);
        @(posedge clk) #1 wide = 1'b1;
        fall();
        @(posedge clk) #1 wide = 1'b0;
        fall(9);
        check(clk_ready === 1'b0, "low after seven quiet samples following a wide one");
        fall();
        check(clk_ready === 1'b1, "high after eight quiet samples following a wide one");
    endtask

    // A run of thirty-one wide samples leaves the detector armed
    task automatic short_wide_run();
        @(posedge clk) #1 wide = 1'b1;
        fall(31);
        @(posedge clk) #1 wide = 1'b0;
        fall(4);
        check(pfd_en === 1'b1, "thirty-one wide samples leave pfd_en high");
    endtask

    // The thirty-second drops pfd_en for one cycle, and lock qualification
    // starts again as after arming
    task automatic wide_run_rearms();
        @(posedge clk) #1 wide = 1'b1;
        fall(32);
        @(posedge clk) #1 wide = 1'b0;
        fall(2);
        check(pfd_en === 1'b1, "pfd_en high on the thirty-second wide sample");
        fall();
        check(pfd_en === 1'b0 && run === 1'b1 && pump_en === 1'b1,
              "pfd_en alone low on the falling edge after it");
        fall();
        check(pfd_en === 1'b1, "pfd_en high again one cycle later");
        expect_ready_after_arming("re-arm");
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        $display("cold start");
        cold_start();
        expect_ready_after_arming("cold start");

        $display("lock qualification");
        wide_then_quiet();
        wide_drops_ready();
        interrupted_count();

        $display("detector re-arm");
        short_wide_run();
        wide_run_rearms();

        $display("sleep and wake at several phases");
        foreach (phases[i]) begin
            sleep_at(phases[i]);
            wake(phases[(i + 2) % 5], 1'b0);
            expect_ready_after_arming($sformatf("wake %0d", i + 1));
        end

        $display("sleep during lock qualification");
        sleep_at(3.0);
        wake(6.0, 1'b0);
        fall(4);
        sleep_at(1.0);
        wake(4.0, 1'b0);
        expect_ready_after_arming("wake after an interrupted count");

        $display("sleep high at power-up");
        por_n = 1'b0;
        sleep = 1'b1;
        rise(3);
        #3 por_n = 1'b1;
        rise(20);
        expect_outputs(0, 0, 0, 0, "asleep after power-on reset");
        wake(4.0, 1'b1);
        expect_ready_after_arming("first wake after power-up in sleep");
        sleep_at(2.0);
        wake(2.0, 1'b0);
        expect_ready_after_arming("second wake after power-up in sleep");

        $display("sleep during the first preset");
        por_n = 1'b0;
        sleep = 1'b0;
        rise(3);
        #3 por_n = 1'b1;
        rise(4);
        expect_outputs(1, 0, 0, 0, "second preset cycle");
        #3 sleep = 1'b1;
        #0.001;
        expect_outputs(0, 0, 0, 0, "sleep cuts the preset at once");
        rise(10);
        wake(5.0, 1'b1);
        expect_ready_after_arming("wake after an interrupted preset");
        sleep_at(8.0);
        wake(1.0, 1'b0);
        expect_ready_after_arming("wake after the completed preset");

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        if (failed != 0) $fatal(1, "controller testbench failed");
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "controller testbench timed out");
    end

endmodule
