`timescale 1ns / 1fs

// Long records of the lipclk model with the controller RTL
module model_records_tb;

    // The transistor loop bench's reference and por_n cross half supply 50 ps
    // into their 100 ps ramps, so cold lock is timed from the same point
    localparam real EDGE   = 0.05;
    localparam real POR_AT = 23.05;

    // Sleep moves 1 ps after its phase point, so that it never shares a time
    // step with the clock edge at phase 0
    localparam real APART = 0.001;

    localparam int  LOCK_LIMIT     = 300;
    localparam int  SETTLE_CYCLES  = 16;
    localparam int  RECORD_CYCLES  = 1000;
    localparam real RECORD_SLEEP   = 20000.0;
    localparam int  RESTART_CYCLES = 8;
    localparam int  CURVE_POINTS   = 5;

    // Gaps and held wakes start from lock. A case that does not relock within
    // RECOVER_LIMIT cycles is counted, and vctrl is then held at the lock
    // point until the loop locks again.
    localparam int  GAP_LENGTHS   = 15;
    localparam int  PHASES        = 8;
    localparam int  RECOVER_LIMIT = 500;
    localparam int  STABLE_CYCLES = 32;
    localparam int  RESTORE_CYCLES = 30;
    localparam real WAKE_SLEEP    = 2000.0;
    localparam real WAKE_HOLD_AT  = 200.0;
    localparam real WAKE_LOWEST   = 0.3;
    localparam real WAKE_STEP     = 0.05;

    // The long transistor runs: gap at 1007.5 ns, firmware sleep 16 cycles
    // after clk_ready, reference stopped 1.2 us into the sleep and back at
    // 21407.5 ns, wake at 21502 ns, vctrl pulled or held from 3 us to 13 us
    // or to the wake (benches/loop_gap.sp, benches/loop.sp)
    localparam real CASE_GAP_AT     = 1007.5;
    localparam int  FIRMWARE_CYCLES = 16;
    localparam real CASE_REF_OFF    = 1200.0;
    localparam real CASE_REF_ON     = 21407.5;
    localparam real CASE_WAKE       = 21502.0;
    localparam real CASE_PULL_FROM  = 3000.0;
    localparam real CASE_PULL_TO    = 13000.0;
    localparam real CASE_PULL_CAP   = 2.6;

    int    gap_lengths[GAP_LENGTHS] = '{1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 50, 100, 200, 500, 1000};

    real   curve_sleep_ns[CURVE_POINTS] = '{20e3, 100e3, 1e6, 3e6, 10e6};
    string curve_names[CURVE_POINTS] = '{"20us", "100us", "1ms", "3ms", "10ms"};

    string folder;
    int    cycles = RECORD_CYCLES;
    int    first_phase = 0;
    int    curve = 1;
    int    gaps = 1;
    int    wakes = 1;
    string case_name = "";
    int    case_missing = 0;
    real   case_drop_v = 0.0;
    real   case_hold_v = -1.0;

    `include "model_loop.svh"

    // clk_ready rises

    int early_rises = 0;

    // Lock for this check is a comparison in the last two periods inside the
    // window and a line delay near one period, which no harmonic lock has
    function automatic bit in_lock();
        real error, delay;
        if (core.comparisons == 0 || core.line_dead) return 1'b0;
        if ($realtime - core.compared_at > 2.0 * period) return 1'b0;
        error = core.phase_error_ps;
        delay = core.line_delay_at(core.vctrl);
        return error >= -core.window_lead_ps && error <= core.window_lag_ps &&
               delay > 0.75 * period && delay < 1.25 * period;
    endfunction

    always @(posedge clk_ready) begin
        if (!in_lock()) begin
            early_rises++;
            $display("model_records: clk_ready rose at %.3f ns outside lock (error %.1f ps, line %.3f ns)",
                     $realtime, core.phase_error_ps, core.line_delay_at(core.vctrl));
        end
    end

    task automatic wait_ready(input string what, output realtime rise);
        int count;
        count = 0;
        if (clk_ready === 1'b1) $fatal(1, "model_records: clk_ready high before the %s", what);
        while (clk_ready !== 1'b1) begin
            if (count == LOCK_LIMIT)
                $fatal(1, "model_records: no %s within %0d reference cycles", what, LOCK_LIMIT);
            @(posedge refclk or posedge clk_ready);
            if (clk_ready !== 1'b1) count++;
        end
        rise = $realtime;
    endtask

    // Comparisons through the cold lock

    int trace_file;
    bit tracing = 1'b0;

    always @(core.compared)
        if (tracing)
            $fdisplay(trace_file, "%.3f,%.6f,%.3f,%0d,%0d", $realtime, core.vctrl,
                      core.phase_error_ps, wide, clk_ready);

    // Sleep and wake

    realtime sleep_at, wake_at, ready_at;
    real     vctrl_sleep, vctrl_held, vctrl_wake, relock_ns;

    task automatic sleep_cycle(input real length_ns, input int eighths, input bit stop_reference);
        @(posedge refclk);
        #(eighths * period / 8.0 + APART);
        vctrl_sleep = core.vctrl;
        sleep = 1'b1;
        sleep_at = $realtime;

        // firmware may stop the reference at once and restart it a few cycles before wake
        if (stop_reference) reference_on = 1'b0;
        #(2.0 * period);
        vctrl_held = core.vctrl;
        if (stop_reference) begin
            #(sleep_at + length_ns - RESTART_CYCLES * period - $realtime);
            reference_on = 1'b1;
        end
        #(sleep_at + length_ns - $realtime);
        vctrl_wake = core.vctrl;
        sleep = 1'b0;
        wake_at = $realtime;

        wait_ready("relock", ready_at);
        relock_ns = ready_at - wake_at;
    endtask

    // Recovery

    realtime ready_rose_at = 0.0;
    int      ready_falls = 0;
    real     vctrl_least = 0.0;
    bit      watching_least = 1'b0;

    always @(posedge clk_ready) ready_rose_at = $realtime;
    always @(negedge clk_ready) ready_falls++;

    always @(core.vctrl)
        if (watching_least && core.vctrl < vctrl_least) vctrl_least = core.vctrl;

    // Relock is clk_ready high and in lock for STABLE_CYCLES. Its time runs
    // from `from` to the rise that began that stretch, and is 0 when clk_ready
    // was high at `from` and never fell.
    task automatic await_relock(input realtime from, output bit relocked, output real time_ns);
        int count, stable, falls_before;
        bit high_before;
        count = 0;
        stable = 0;
        falls_before = ready_falls;
        high_before = clk_ready === 1'b1;
        relocked = 1'b0;
        time_ns = RECOVER_LIMIT * period;
        while (count < RECOVER_LIMIT && !relocked) begin
            @(posedge refclk);
            count++;
            stable = clk_ready === 1'b1 && in_lock() ? stable + 1 : 0;
            if (stable >= STABLE_CYCLES) begin
                relocked = 1'b1;
                time_ns = high_before && ready_falls == falls_before ? 0.0 : ready_rose_at - from;
            end
        end
    endtask

    // Back to lock after a case that did not relock
    task automatic restore(input real lock_v);
        bit relocked;
        real time_ns;
        if (clk_ready === 1'b1 && in_lock()) return;
        core.hold_vctrl(lock_v);
        repeat (RESTORE_CYCLES) @(posedge refclk);
        core.release_vctrl();
        await_relock($realtime, relocked, time_ns);
        if (!relocked) $fatal(1, "model_records: no lock after vctrl was held at %.3f V", lock_v);
    endtask

    // The reference held low for `missing` periods from (eighths + 1/2)/8 of a
    // period after a rising edge, which removes exactly `missing` rising edges
    task automatic cut_reference(input int missing, input int eighths, output realtime back_at);
        @(posedge refclk);
        #((eighths + 0.5) * period / 8.0);
        vctrl_least = core.vctrl;
        watching_least = 1'b1;
        reference_cut = 1'b1;
        #(missing * period);
        reference_cut = 1'b0;
        back_at = $realtime;
    endtask

    // Figures

    function automatic string path(input string name);
        return {folder, "/", name};
    endfunction

    real cold_lock_ns, lock_vctrl_v, phase_error_ps, loop_gain;
    real relock_worst, relock_sum, relock_best;
    real kd_s_per_v, icp_a, c_f;
    int  record_file, curve_file, early_before, phase;
    int  gap_file, wake_file, unrecovered, recovery_early, points;
    real worst, held_v;
    bit  relocked;
    realtime back_at;

    initial begin
        if (!$value$plusargs("tcq=%f", tcq)) $fatal(1, "model_records: no +tcq=NS");
        if (!$value$plusargs("out=%s", folder)) $fatal(1, "model_records: no +out=FOLDER");
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("first_phase=%d", first_phase));
        void'($value$plusargs("curve=%d", curve));
        void'($value$plusargs("gaps=%d", gaps));
        void'($value$plusargs("wakes=%d", wakes));
        if ($value$plusargs("case=%s", case_name)) begin
            void'($value$plusargs("missing=%d", case_missing));
            void'($value$plusargs("drop=%f", case_drop_v));
            void'($value$plusargs("hold=%f", case_hold_v));
            if (case_missing <= 0 && case_drop_v <= 0.0 && case_hold_v < 0.0)
                $fatal(1, "model_records: case %s needs +missing=N, +drop=V or +hold=V", case_name);
        end
        wait (core.params_ready);

        // cold lock from an empty filter
        trace_file = $fopen(path("model_cold_lock.csv"), "w");
        if (trace_file == 0) $fatal(1, "model_records: cannot write %s", path("model_cold_lock.csv"));
        $fdisplay(trace_file, "time_ns,vctrl_v,phase_error_ps,wide,clk_ready");
        tracing = 1'b1;
        #(POR_AT - $realtime);
        por_n = 1'b1;
        wait_ready("cold lock", ready_at);
        cold_lock_ns = ready_at - POR_AT;
        $display("cold_lock_ns = %.4f", cold_lock_ns);
        if (case_name != "") begin
            tracing = 1'b0;
            $fclose(trace_file);
            run_case();
            $display("early_rises = %0d", early_rises);
            $finish;
        end

        // lock point over eight comparisons from 50 ns after clk_ready
        #50.0;
        lock_vctrl_v = 0.0;
        phase_error_ps = 0.0;
        repeat (8) begin
            @(core.compared);
            lock_vctrl_v += core.vctrl / 8.0;
            phase_error_ps += core.phase_error_ps / 8.0;
        end
        kd_s_per_v = (core.line_delay_at(lock_vctrl_v - 0.01) -
                      core.line_delay_at(lock_vctrl_v + 0.01)) / 0.02 * 1e-9;
        icp_a = (core.up_at(lock_vctrl_v) + core.dn_at(lock_vctrl_v)) / 2.0 * 1e-6;
        c_f = core.c_vctrl_pf * 1e-12;
        loop_gain = kd_s_per_v * icp_a / c_f;
        $display("lock_vctrl_v = %.5f", lock_vctrl_v);
        $display("phase_error_ps = %.3f", phase_error_ps);
        $display("loop_gain = %.4f", loop_gain);
        tracing = 1'b0;
        $fclose(trace_file);
        repeat (SETTLE_CYCLES) @(posedge refclk);

        // 20 us sleeps at eight phases of the reference, which runs on in sleep
        if (cycles > 0) begin
            record_file = $fopen(path("model_record.csv"), "w");
            if (record_file == 0) $fatal(1, "model_records: cannot write %s", path("model_record.csv"));
            $fdisplay(record_file, "cycle,phase_eighths,sleep_ns,wake_ns,relock_ns,vctrl_sleep_v,vctrl_held_v,vctrl_wake_v,early");
            relock_worst = 0.0;
            relock_sum = 0.0;
            relock_best = 1e9;
            for (int cycle = 0; cycle < cycles; cycle++) begin
                early_before = early_rises;
                phase = (cycle + first_phase) % 8;
                sleep_cycle(RECORD_SLEEP, phase, 1'b0);
                if (relock_ns > relock_worst) relock_worst = relock_ns;
                if (relock_ns < relock_best) relock_best = relock_ns;
                relock_sum += relock_ns;
                $fdisplay(record_file, "%0d,%0d,%.3f,%.3f,%.3f,%.6f,%.6f,%.6f,%0d", cycle, phase,
                          sleep_at, wake_at, relock_ns, vctrl_sleep, vctrl_held, vctrl_wake,
                          early_rises - early_before);
                repeat (SETTLE_CYCLES + (7 * cycle) % 16) @(posedge refclk);
            end
            $fclose(record_file);
            $display("record_cycles = %0d", cycles);
            $display("relock_worst_ns = %.4f", relock_worst);
            $display("relock_mean_ns = %.4f", relock_sum / cycles);
            $display("relock_best_ns = %.4f", relock_best);
        end

        // relock against sleep time, reference stopped in sleep
        if (curve != 0) begin
            curve_file = $fopen(path("model_sleep_curve.csv"), "w");
            if (curve_file == 0) $fatal(1, "model_records: cannot write %s", path("model_sleep_curve.csv"));
            $fdisplay(curve_file, "sleep_us,relock_ns,vctrl_sleep_v,vctrl_held_v,vctrl_wake_v,drift_mv");
            for (int point = 0; point < CURVE_POINTS; point++) begin
                sleep_cycle(curve_sleep_ns[point], 0, 1'b1);
                $fdisplay(curve_file, "%.1f,%.3f,%.6f,%.6f,%.6f,%.4f", curve_sleep_ns[point] * 1e-3,
                          relock_ns, vctrl_sleep, vctrl_held, vctrl_wake,
                          (vctrl_wake - vctrl_held) * 1e3);
                $display("relock_%s_ns = %.4f", curve_names[point], relock_ns);
                if (point == CURVE_POINTS - 1)
                    $display("drift_%s_mv = %.4f", curve_names[point], (vctrl_wake - vctrl_held) * 1e3);
                repeat (SETTLE_CYCLES) @(posedge refclk);
            end
            $fclose(curve_file);
        end

        // gaps while locked, no por_n
        if (gaps != 0) begin
            gap_file = $fopen(path("model_gap_record.csv"), "w");
            if (gap_file == 0) $fatal(1, "model_records: cannot write %s", path("model_gap_record.csv"));
            $fdisplay(gap_file, "missing,phase_sixteenths,return_ns,vctrl_gap_v,vctrl_return_v,vctrl_least_v,relocked,relock_ns,early");
            worst = 0.0;
            unrecovered = 0;
            recovery_early = early_rises;
            for (int length = 0; length < GAP_LENGTHS; length++)
                for (phase = 0; phase < PHASES; phase++) begin
                    restore(lock_vctrl_v);
                    repeat (SETTLE_CYCLES) @(posedge refclk);
                    early_before = early_rises;
                    vctrl_sleep = core.vctrl;
                    cut_reference(gap_lengths[length], phase, back_at);
                    vctrl_wake = core.vctrl;
                    await_relock(back_at, relocked, relock_ns);
                    watching_least = 1'b0;
                    if (!relocked) unrecovered++;
                    if (relock_ns > worst) worst = relock_ns;
                    $fdisplay(gap_file, "%0d,%0d,%.3f,%.6f,%.6f,%.6f,%0d,%.3f,%0d", gap_lengths[length],
                              2 * phase + 1, back_at, vctrl_sleep, vctrl_wake, vctrl_least, relocked,
                              relock_ns, early_rises - early_before);
                end
            $fclose(gap_file);
            $display("gap_cases = %0d", GAP_LENGTHS * PHASES);
            $display("gap_relock_worst_ns = %.4f", worst);
            $display("gap_unrecovered = %0d", unrecovered);
        end

        // wakes from a held vctrl, 0.3 V to VDD
        if (wakes != 0) begin
            wake_file = $fopen(path("model_wake_record.csv"), "w");
            if (wake_file == 0) $fatal(1, "model_records: cannot write %s", path("model_wake_record.csv"));
            $fdisplay(wake_file, "vctrl_held_v,phase_eighths,wake_ns,vctrl_wake_v,relocked,relock_ns,early");
            worst = 0.0;
            unrecovered = 0;
            points = $rtoi($floor((core.vdd_v - WAKE_LOWEST) / WAKE_STEP + 1e-6)) + 1;
            for (int point = 0; point < points; point++) begin
                restore(lock_vctrl_v);
                repeat (SETTLE_CYCLES) @(posedge refclk);
                early_before = early_rises;
                phase = point % PHASES;
                held_v = WAKE_LOWEST + point * WAKE_STEP;
                @(posedge refclk);
                #(phase * period / 8.0 + APART);
                sleep = 1'b1;
                sleep_at = $realtime;

                // the stopped line settles before vctrl is held, as in the transistor run
                #(WAKE_HOLD_AT);
                core.hold_vctrl(held_v);
                #(sleep_at + WAKE_SLEEP - $realtime);
                @(posedge refclk);
                #(phase * period / 8.0 + APART);
                core.release_vctrl();
                sleep = 1'b0;
                wake_at = $realtime;
                vctrl_wake = core.vctrl;
                await_relock(wake_at, relocked, relock_ns);
                if (!relocked) unrecovered++;
                if (relock_ns > worst) worst = relock_ns;
                $fdisplay(wake_file, "%.3f,%0d,%.3f,%.6f,%0d,%.3f,%0d", held_v, phase, wake_at, vctrl_wake, relocked,
                          relock_ns, early_rises - early_before);
            end
            $fclose(wake_file);
            $display("wake_cases = %0d", points);
            $display("wake_relock_worst_ns = %.4f", worst);
            $display("wake_unrecovered = %0d", unrecovered);
        end
        if (gaps != 0 || wakes != 0)
            $display("recovery_early_rises = %0d", early_rises - recovery_early);

        $display("early_rises = %0d", early_rises);
        $finish;
    end

    // The long transistor runs, from the same cold lock
    task automatic run_case();
        bit      relocked;
        real     relock_ns;
        realtime back_at, from;
        int      early_before;
        early_before = early_rises;
        if (case_missing > 0) begin
            #(CASE_GAP_AT - $realtime);
            vctrl_least = core.vctrl;
            watching_least = 1'b1;
            reference_cut = 1'b1;
            #(case_missing * period);
            reference_cut = 1'b0;
            back_at = $realtime;
            $display("case_vctrl_return_v = %.5f", core.vctrl);
            await_relock(back_at, relocked, relock_ns);
            from = back_at;
        end else begin
            repeat (FIRMWARE_CYCLES) @(posedge refclk);
            sleep = 1'b1;
            sleep_at = $realtime;
            fork
                begin
                    #(CASE_REF_OFF);
                    @(negedge refclk);
                    reference_on = 1'b0;
                    #(CASE_REF_ON - $realtime);
                    reference_on = 1'b1;
                end
                begin
                    #(CASE_PULL_FROM - $realtime);
                    if (case_hold_v >= 0.0) begin
                        core.hold_vctrl(case_hold_v);
                    end else if (case_drop_v > 0.0) begin
                        #((CASE_PULL_TO - CASE_PULL_FROM) / 2.0);
                        core.advance();
                        core.jump(-case_drop_v * CASE_PULL_CAP / core.c_vctrl_pf);
                    end
                end
            join
            #(CASE_WAKE + EDGE - $realtime);
            core.release_vctrl();
            sleep = 1'b0;
            from = $realtime;
            vctrl_least = core.vctrl;
            watching_least = 1'b1;
            $display("case_vctrl_wake_v = %.5f", core.vctrl);
            await_relock(from, relocked, relock_ns);
        end
        watching_least = 1'b0;
        $display("case_relocked = %0d", relocked);
        $display("case_relock_ns = %.4f", relock_ns);
        $display("case_vctrl_least_v = %.5f", vctrl_least);
        $display("case_early_rises = %0d", early_rises - early_before);
    endtask

endmodule
