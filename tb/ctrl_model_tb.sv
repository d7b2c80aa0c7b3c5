`timescale 1ns / 1fs

// Self-checking testbench of lipclk_ctrl around the real-number model of lipclk_core
module ctrl_model_tb;

    // The reference crosses half supply 50 ps into its ramp, as in the records bench
    localparam real EDGE = 0.05;

    // Sleep, wake and por_n move 1 ps after their phase point, so that they
    // never share a time step with a reference edge
    localparam real APART = 0.001;

    // por_n is released this long after a reference rising edge
    localparam real POR_PHASE = 3.0;

    localparam real COLD_LIMIT_NS   = 800.0;
    localparam real RELOCK_LIMIT_NS = 300.0;
    localparam real SLEEP_NS        = 20000.0;
    localparam real SAME_NS         = 1e-5;

    localparam int LOCK_CYCLES     = 300;
    localparam int SETTLE_CYCLES   = 16;
    localparam int RESTART_CYCLES  = 8;
    localparam int RETURN_CYCLES   = 8;
    localparam int WATCH_CYCLES    = 100;
    localparam int POR_CYCLES      = 5;
    localparam int START_SAMPLES   = 10;
    localparam int GATED_CYCLES    = 200;
    localparam int WATCHDOG_CYCLES = 80000;
    localparam int RECOVER_CYCLES  = 2000;
    localparam int STABLE_CYCLES   = 32;

    // The model carries both floors when t0 moves at every vctrl and the pump
    // has up current at 0 V; only then must any gap relock by itself
    localparam real FLOOR_UA = 0.05;

    `include "model_loop.svh"

    int      rises = 0;
    int      falls = 0;
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;

    always @(posedge refclk) begin
        rises++;
        last_rise = $realtime;
    end

    always @(negedge refclk) begin
        falls++;
        last_fall = $realtime;
    end

    function automatic bit near(input real a, input real b);
        return a - b < SAME_NS && b - a < SAME_NS;
    endfunction

    // Index of the reference edge in this time step, -2 away from an edge
    function automatic int on_rise();
        return $realtime == last_rise ? rises : -2;
    endfunction

    function automatic int on_fall();
        return $realtime == last_fall ? falls : -2;
    endfunction

    // Cases and checks

    int    failures = 0;
    int    case_failures = 0;
    string case_name = "";
    string case_reasons = "";

    function automatic void check(input bit condition, input string reason);
        if (condition) return;
        failures++;
        case_failures++;
        if (case_failures == 1)      case_reasons = reason;
        else if (case_failures <= 3) case_reasons = {case_reasons, "; ", reason};
    endfunction

    function automatic void begin_case(input string name);
        case_name = name;
        case_failures = 0;
        case_reasons = "";
    endfunction

    function automatic void end_case(input string result);
        if (case_failures == 0)
            $display("%-22s pass  %s", case_name, result);
        else if (case_failures <= 3)
            $display("%-22s FAIL  %s", case_name, case_reasons);
        else
            $display("%-22s FAIL  %s; and %0d more", case_name, case_reasons, case_failures - 3);
    endfunction

    // Events since the last release

    int      mark_rises;
    longint  mark_comparisons = 0;
    int      stop_edge, gated_edge, preset_edge, preset_end_edge, run_edge, run_falls;
    int      pfd_edge, ready_edge, ready_fall_edge;
    int      preset_rises, run_rises, pfd_rises, ready_rises, ready_falls;
    realtime run_rise_at, pump_rise_at, ready_rise_at, ready_fall_at;

    function automatic void mark();
        mark_rises = rises;
        mark_comparisons = core.comparisons;
        stop_edge = -1;
        gated_edge = -1;
        preset_edge = -1;
        preset_end_edge = -1;
        run_edge = -1;
        run_falls = -1;
        pfd_edge = -1;
        ready_edge = -1;
        ready_fall_edge = -1;
        preset_rises = 0;
        run_rises = 0;
        pfd_rises = 0;
        ready_rises = 0;
        ready_falls = 0;
        run_rise_at = -1.0;
        pump_rise_at = -1.0;
        ready_rise_at = -1.0;
        ready_fall_at = -1.0;
    endfunction

    function automatic string edge_text(input int index, input int expected);
        if (index == -1) return "never";
        if (index == -2) return "off a clock edge";
        return $sformatf("on rising edge %0d of the release, not %0d", index - mark_rises, expected);
    endfunction

    always @(posedge ctrl.stop_n)
        if (stop_edge == -1) stop_edge = on_rise();

    always @(posedge ctrl.gated_clk)
        if (gated_edge == -1) gated_edge = on_rise();

    always @(posedge preset_q) begin
        preset_rises++;
        if (preset_edge == -1) preset_edge = on_rise();
    end

    always @(negedge preset_q)
        if (preset_end_edge == -1) preset_end_edge = on_rise();

    always @(posedge run_q) begin
        run_rises++;
        if (run_edge == -1) begin
            run_edge = on_rise();
            run_falls = falls;
            run_rise_at = $realtime;
        end
    end

    always @(posedge pump_en_q)
        if (pump_rise_at < 0.0) pump_rise_at = $realtime;

    always @(posedge pfd_en_q) begin
        pfd_rises++;
        if (pfd_edge == -1) pfd_edge = on_fall();
    end

    always @(posedge clk_ready_q) begin
        ready_rises++;
        ready_edge = on_fall();
    end

    always @(negedge clk_ready_q) begin
        ready_falls++;
        ready_fall_edge = on_fall();
    end

    always @(posedge clk_ready) ready_rise_at = $realtime;
    always @(negedge clk_ready) ready_fall_at = $realtime;

    // Pin discipline at the model's inputs

    always @(posedge preset)
        check(near($realtime - tcq, last_rise),
              $sformatf("preset rose off a rising edge at %.3f ns", $realtime));

    always @(posedge run)
        check(refclk === 1'b1 && near($realtime - tcq, last_rise),
              $sformatf("run rose off a rising edge or with ref low at %.3f ns", $realtime));

    always @(posedge pump_en)
        check(refclk === 1'b1 && near($realtime - tcq, last_rise),
              $sformatf("pump_en rose off a rising edge or with ref low at %.3f ns", $realtime));

    always @(posedge pfd_en)
        check(near($realtime - tcq, last_fall),
              $sformatf("pfd_en rose off a falling edge at %.3f ns", $realtime));

    // clk_ready may rise only in lock

    // Lock is a fresh comparison since the release inside the window, a live
    // line and a line delay near one period, which no harmonic lock has
    function automatic bit in_lock();
        real error, delay;
        if (core.line_dead || core.comparisons == mark_comparisons) return 1'b0;
        if ($realtime - core.compared_at > 2.0 * period) return 1'b0;
        error = core.phase_error_ps;
        delay = core.line_delay_at(core.vctrl);
        return error >= -core.window_lead_ps && error <= core.window_lag_ps &&
               delay > 0.75 * period && delay < 1.25 * period;
    endfunction

    always @(posedge clk_ready) begin
        check(near($realtime - tcq, last_fall),
              $sformatf("clk_ready rose off a falling edge at %.3f ns", $realtime));
        check(in_lock(), $sformatf("clk_ready rose out of lock at %.3f ns (error %.1f ps, line %.3f ns%s)",
                                   $realtime, core.phase_error_ps, core.line_delay_at(core.vctrl),
                                   core.line_dead ? ", dead" : ""));
    end

    // Gated clock in sleep

    // A gated pulse that is high when sleep rises ends with the reference's
    // falling edge, because the gate's latch is closed while clk is high. Its
    // falling edge reaches only flops that sleep holds in reset.
    bit pulse_open = 1'b0;
    int sleep_reference_edges = 0;
    int sleep_gated_edges = 0;

    always @(posedge sleep) pulse_open = ctrl.gated_clk === 1'b1;

    always @(posedge refclk)
        if (sleep === 1'b1) sleep_reference_edges++;

    always @(posedge ctrl.gated_clk)
        if (sleep === 1'b1) begin
            sleep_gated_edges++;
            check(1'b0, $sformatf("gated clock rose in sleep at %.3f ns", $realtime));
        end

    always @(negedge ctrl.gated_clk)
        if (sleep === 1'b1) begin
            if (pulse_open) begin
                pulse_open = 1'b0;
            end else begin
                sleep_gated_edges++;
                check(1'b0, $sformatf("gated clock fell in sleep at %.3f ns", $realtime));
            end
        end

    // Line deaths

    int deaths = 0;

    always @(posedge core.line_dead) deaths++;

    // Sequence steps

    realtime sleep_at, wake_at, release_at;
    realtime fall_at[5];
    string   pin_names[5] = '{"preset", "run", "pump_en", "pfd_en", "clk_ready"};

    always @(negedge preset_q)    fall_at[0] = $realtime;
    always @(negedge run_q)       fall_at[1] = $realtime;
    always @(negedge pump_en_q)   fall_at[2] = $realtime;
    always @(negedge pfd_en_q)    fall_at[3] = $realtime;
    always @(negedge clk_ready_q) fall_at[4] = $realtime;

    function automatic logic [4:0] pins();
        return {clk_ready_q, pfd_en_q, pump_en_q, run_q, preset_q};
    endfunction

    // Sleep at the given eighth of a period after the last rising edge. Every
    // output that was high must fall in the same time step, with no clock.
    task automatic sleep_now(input int eighths);
        logic [4:0] levels;
        real        delay;
        delay = last_rise + eighths * period / 8.0 + APART - $realtime;
        if (delay > 0.0) #(delay);
        levels = pins();
        sleep = 1'b1;
        sleep_at = $realtime;
        #(APART);
        check(pins() === 5'b0, $sformatf("outputs %b 1 ps after sleep", pins()));
        for (int pin = 0; pin < 5; pin++)
            if (levels[pin] === 1'b1)
                check(fall_at[pin] == sleep_at, {pin_names[pin], " did not fall with sleep"});
    endtask

    task automatic raise_sleep(input int eighths);
        @(posedge refclk);
        sleep_now(eighths);
    endtask

    // The firmware may stop the reference at once and restart it a few cycles before wake
    task automatic stay_asleep(input real length_ns, input bit stop_reference);
        if (stop_reference) begin
            reference_on = 1'b0;
            #(sleep_at + length_ns - RESTART_CYCLES * period - $realtime);
            reference_on = 1'b1;
        end
        #(sleep_at + length_ns - $realtime);
    endtask

    task automatic drop_sleep(input int eighths);
        @(posedge refclk);
        #(eighths * period / 8.0 + APART);
        mark();
        sleep = 1'b0;
        wake_at = $realtime;
    endtask

    task automatic release_por();
        @(posedge refclk);
        #(POR_PHASE);
        mark();
        por_n = 1'b1;
        release_at = $realtime;
    endtask

    task automatic pulse_por();
        @(posedge refclk);
        #(POR_PHASE);
        por_n = 1'b0;
        repeat (POR_CYCLES) @(posedge refclk);
        release_por();
    endtask

    // The model has no supply, so a power cycle empties its filter here
    task automatic power_off(input logic sleep_level);
        @(posedge refclk);
        #(POR_PHASE);
        sleep = sleep_level;
        por_n = 1'b0;
        repeat (POR_CYCLES) @(posedge refclk);
        core.advance();
        core.jump(-core.v);
    endtask

    task automatic wait_ready(output bit risen, output realtime rise);
        int count;
        count = 0;
        while (clk_ready !== 1'b1 && count < LOCK_CYCLES) begin
            @(posedge refclk or posedge clk_ready);
            if (clk_ready !== 1'b1) count++;
        end
        risen = clk_ready === 1'b1;
        rise = $realtime;
    endtask

    // A start after a release: the stop synchroniser lets go on the second
    // rising edge and the gated clock starts on the third, with the preset or
    // with run. pfd_en follows on the next falling edge, and clk_ready needs
    // two skipped and eight quiet samples after it.
    task automatic expect_start(input bit with_preset, input realtime from, input real limit_ns,
                                output real lock_ns);
        bit      risen;
        realtime rise;
        wait_ready(risen, rise);
        lock_ns = risen ? rise - from : -1.0;
        check(risen, $sformatf("no clk_ready within %0d cycles", LOCK_CYCLES));
        if (risen)
            check(lock_ns <= limit_ns,
                  $sformatf("clk_ready %.1f ns after the release, limit %.0f ns", lock_ns, limit_ns));
        check(stop_edge == mark_rises + 2, {"stop released ", edge_text(stop_edge, 2)});
        check(gated_edge == mark_rises + 3, {"gated clock started ", edge_text(gated_edge, 3)});
        if (with_preset) begin
            check(preset_rises == 1, $sformatf("%0d preset pulses, not one", preset_rises));
            check(preset_edge == mark_rises + 3, {"preset rose ", edge_text(preset_edge, 3)});
            if (preset_end_edge < 0 || preset_edge < 0)
                check(1'b0, "preset did not end on a rising edge");
            else
                check(preset_end_edge == preset_edge + 4,
                      $sformatf("preset lasted %0d cycles, not 4", preset_end_edge - preset_edge));
            check(run_edge == preset_end_edge, "run did not rise as preset fell");
        end else begin
            check(preset_rises == 0, "preset at a wake after a completed preset");
            check(run_edge == mark_rises + 3, {"run rose ", edge_text(run_edge, 3)});
        end
        check(run_rises == 1, $sformatf("%0d rises of run, not one", run_rises));
        check(pump_rise_at == run_rise_at, "pump_en did not rise with run");
        check(pfd_rises == 1 && pfd_edge == run_falls + 1, "pfd_en did not rise on the falling edge after run");
        check(ready_edge - pfd_edge >= START_SAMPLES,
              $sformatf("clk_ready %0d falling edges after pfd_en, fewer than %0d", ready_edge - pfd_edge,
                        START_SAMPLES));
    endtask

    task automatic settle();
        repeat (SETTLE_CYCLES) @(posedge refclk);
    endtask

    // Lock for a case that needs it, through a por_n restart if a case before it left none
    task automatic ensure_locked();
        real lock_ns;
        if (clk_ready === 1'b1 && in_lock()) return;
        pulse_por();
        expect_start(1'b1, release_at, COLD_LIMIT_NS, lock_ns);
        settle();
    endtask

    // Wide at the controller's input for the given number of falling edges,
    // from a quarter period after a rising edge; returns the falling-edge count at its start
    task automatic force_wide(input int samples, output int start);
        @(posedge refclk);
        #(period / 4.0);
        start = falls;
        wide_forced = 1'b1;
        repeat (samples) @(negedge refclk);
        #(period / 4.0);
        wide_forced = 1'b0;
    endtask

    // Gap of missing rising edges from the next one; returns the time of the
    // rising edge that ends it
    task automatic reference_gap(input int missing, output realtime back_at);
        @(negedge refclk);
        #(period / 4.0);
        reference_on = 1'b0;
        #((missing - 0.25) * period);
        reference_on = 1'b1;
        @(posedge refclk);
        back_at = $realtime;
    endtask

    // Cases

    real lock_ns, relock_ns;

    task automatic cold_start();
        begin_case("cold_start");
        #(EDGE + 2.0 * period + POR_PHASE - $realtime);
        mark();
        por_n = 1'b1;
        release_at = $realtime;
        expect_start(1'b1, release_at, COLD_LIMIT_NS, lock_ns);
        end_case($sformatf("clk_ready %.1f ns after por_n, preset 4 cycles from an empty filter", lock_ns));
    endtask

    // Sleep and wake at k/8 of a period; the reference stops in sleep at odd k
    task automatic wake_at_phase(input int eighths);
        bit stop_reference;
        stop_reference = eighths % 2 == 1;
        begin_case($sformatf("wake_phase_%0d", eighths));
        ensure_locked();
        settle();
        raise_sleep(eighths);
        stay_asleep(SLEEP_NS, stop_reference);
        drop_sleep(eighths);
        expect_start(1'b0, wake_at, RELOCK_LIMIT_NS, relock_ns);
        end_case($sformatf("relock %.1f ns, reference %s in sleep", relock_ns,
                           stop_reference ? "stopped" : "running"));
    endtask

    // Sleep one sample into the skipped pair after arming, then a wake
    task automatic sleep_after_arming();
        int count;
        begin_case("sleep_after_arming");
        ensure_locked();
        settle();
        raise_sleep(3);
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(5);
        count = 0;
        while (pfd_en_q !== 1'b1 && count < LOCK_CYCLES) begin
            @(posedge refclk);
            count++;
        end
        @(negedge refclk);
        @(posedge refclk);
        check(ctrl.skip_count == 1 && clk_ready_q === 1'b0, "sleep missed the skipped samples");
        sleep_now(2);
        check(ready_rises == 0, "clk_ready rose before the sleep");
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(6);
        expect_start(1'b0, wake_at, RELOCK_LIMIT_NS, relock_ns);
        end_case($sformatf("no clk_ready before the sleep, relock %.1f ns with a new count", relock_ns));
    endtask

    // Sleep after the seventh quiet sample, just before the eighth would raise clk_ready
    task automatic sleep_before_ready();
        int count;
        bit found;
        begin_case("sleep_before_ready");
        ensure_locked();
        settle();
        raise_sleep(5);
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(3);
        count = 0;
        do begin
            @(posedge refclk);
            count++;
            found = ctrl.skip_count == 2 && ctrl.sample_count == 7 && clk_ready_q === 1'b0;
        end while (!found && clk_ready_q !== 1'b1 && count < LOCK_CYCLES);
        check(found, "the count never stood at seven quiet samples");
        sleep_now(2);
        check(ready_rises == 0, "clk_ready rose before the sleep");
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(1);
        expect_start(1'b0, wake_at, RELOCK_LIMIT_NS, relock_ns);
        end_case($sformatf("no clk_ready at the eighth sample, relock %.1f ns with a new count", relock_ns));
    endtask

    // Three wide samples keep clk_ready, also twice with one quiet sample between
    task automatic wide_three_keep();
        int start;
        begin_case("wide_three_keep");
        ensure_locked();
        settle();
        mark();
        force_wide(3, start);
        repeat (12) @(negedge refclk);
        force_wide(3, start);
        @(negedge refclk);
        force_wide(3, start);
        repeat (12) @(negedge refclk);
        check(ready_falls == 0 && clk_ready_q === 1'b1, "clk_ready fell after three wide samples");
        end_case("clk_ready held through three wide samples, and through three, one quiet and three");
    endtask

    // Four wide samples drop clk_ready on the falling edge that takes the
    // fourth through the synchroniser, and eight quiet samples raise it again
    task automatic wide_drop(input string name, input int samples);
        int start, drop_at, rise_at;
        begin_case(name);
        ensure_locked();
        settle();
        mark();
        force_wide(samples, start);
        repeat (samples + 20) @(negedge refclk);
        drop_at = start + 6;
        rise_at = start + samples + 10;
        check(ready_falls == 1 && ready_fall_edge == drop_at,
              $sformatf("%0d falls of clk_ready, the last on falling edge %0d of the burst, not one on 6",
                        ready_falls, ready_fall_edge - start));
        check(ready_rises == 1 && ready_edge == rise_at,
              $sformatf("%0d rises of clk_ready, the last on falling edge %0d of the burst, not one on %0d",
                        ready_rises, ready_edge - start, samples + 10));
        end_case($sformatf("%0d wide samples, clk_ready low from sample 4 to 8 quiet samples after the burst",
                           samples));
    endtask

    // The gated clock stays still through a sleep with the reference running,
    // while the lock-window synchroniser keeps sampling
    task automatic gated_clock();
        int edges_before, gated_before;
        begin_case("gated_clock");
        ensure_locked();
        settle();
        edges_before = sleep_reference_edges;
        gated_before = sleep_gated_edges;
        raise_sleep(1);
        check(ctrl.wide_sync === 2'b00, $sformatf("lock-window synchroniser at %b when locked", ctrl.wide_sync));
        repeat (2) @(negedge refclk);
        #(APART);
        check(ctrl.wide_sync === 2'b11,
              $sformatf("lock-window synchroniser at %b two falling edges into the sleep", ctrl.wide_sync));
        repeat (GATED_CYCLES) @(posedge refclk);
        drop_sleep(6);
        expect_start(1'b0, wake_at, RELOCK_LIMIT_NS, relock_ns);
        end_case($sformatf("%0d reference rising edges in sleep and %0d gated edges, relock %.1f ns",
                           sleep_reference_edges - edges_before, sleep_gated_edges - gated_before, relock_ns));
    endtask

    function automatic bit floors_carried();
        return core.t0_floor_v <= 0.0 && core.up_at(0.0) + core.up_floor_ua >= FLOOR_UA;
    endfunction

    // clk_ready high and in lock for STABLE_CYCLES within RECOVER_CYCLES
    task automatic await_relock(output bit relocked);
        int count, stable;
        count = 0;
        stable = 0;
        while (count < RECOVER_CYCLES && stable < STABLE_CYCLES) begin
            @(posedge refclk);
            count++;
            stable = clk_ready === 1'b1 && in_lock() ? stable + 1 : 0;
        end
        relocked = stable >= STABLE_CYCLES;
    endtask

    // A reference gap while locked. With both floors in the model every gap
    // must relock by itself. Without them a short gap on a live line must
    // relock by itself, and once the line is dead, or after a long gap,
    // clk_ready must fall soon after the reference returns and stay low, and
    // por_n restarts the macro.
    task automatic gap(input int missing, input bit long_gap);
        realtime back_at;
        int      deaths_before;
        bit      dead, relocked;
        real     vctrl_back;
        string   result;
        begin_case($sformatf("gap_%0d", missing));
        ensure_locked();
        settle();
        mark();
        deaths_before = deaths;
        reference_gap(missing, back_at);
        vctrl_back = core.vctrl;

        if (floors_carried()) begin
            await_relock(relocked);
            check(relocked, $sformatf("no relock within %0d cycles of the return (vctrl %.3f V at the return, %.3f V at the end)",
                                      RECOVER_CYCLES, vctrl_back, core.vctrl));
            if (!relocked) begin
                pulse_por();
                expect_start(1'b1, release_at, COLD_LIMIT_NS, lock_ns);
                result = "no relock by itself";
            end else if (ready_falls == 0) begin
                result = $sformatf("vctrl %.3f V at the return, clk_ready held", vctrl_back);
            end else begin
                result = $sformatf("vctrl %.3f V at the return, clk_ready fell %.1f ns and rose %.1f ns after it, by itself",
                                   vctrl_back, ready_fall_at - back_at, ready_rise_at - back_at);
            end
            end_case(result);
            return;
        end

        repeat (WATCH_CYCLES) @(posedge refclk);
        dead = deaths != deaths_before;
        relocked = !dead && clk_ready === 1'b1 && in_lock();

        if ((dead || long_gap) && ready_falls == 0)
            check(1'b0, "clk_ready never fell after the gap");
        else if (dead || long_gap)
            check(ready_fall_at - back_at <= RETURN_CYCLES * period,
                  $sformatf("clk_ready fell %.1f ns after the reference returned", ready_fall_at - back_at));
        if (!dead && !long_gap)
            check(relocked, $sformatf("no relock within %0d cycles of the return with a live line (vctrl %.3f V and line %.2f ns at the end)",
                                      WATCH_CYCLES, core.vctrl, core.line_delay_at(core.vctrl)));

        if (relocked) begin
            if (ready_falls == 0)
                result = $sformatf("line alive (vctrl %.3f V at the return), clk_ready held", vctrl_back);
            else
                result = $sformatf("line alive (vctrl %.3f V at the return), clk_ready fell %.1f ns and rose %.1f ns after it",
                                   vctrl_back, ready_fall_at - back_at, ready_rise_at - back_at);
        end else begin
            check(clk_ready === 1'b0, "clk_ready high out of lock at the end of the watch");
            if (dead)
                result = $sformatf("line dead (vctrl %.3f V at the return), clk_ready fell %.1f ns after it",
                                   vctrl_back, ready_fall_at - back_at);
            else
                result = $sformatf("line alive out of lock (vctrl %.3f V at the end), clk_ready fell %.1f ns after the return",
                                   core.vctrl, ready_fall_at - back_at);
            pulse_por();
            expect_start(1'b1, release_at, COLD_LIMIT_NS, lock_ns);
            result = $sformatf("%s, por_n restart locked in %.1f ns", result, lock_ns);
        end
        end_case(result);
    endtask

    // por_n rises with sleep high and nothing starts until the wake
    task automatic powerup_in_sleep();
        begin_case("powerup_in_sleep");
        power_off(1'b1);
        release_por();
        repeat (WATCH_CYCLES) @(posedge refclk);
        check(stop_edge == -1 && gated_edge == -1, "the controller left its stop in sleep");
        check(preset_rises == 0 && run_rises == 0 && pfd_rises == 0 && ready_rises == 0,
              "an output rose in sleep after power-on reset");
        drop_sleep(4);
        expect_start(1'b1, wake_at, COLD_LIMIT_NS, lock_ns);
        settle();
        raise_sleep(6);
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(2);
        expect_start(1'b0, wake_at, RELOCK_LIMIT_NS, relock_ns);
        end_case($sformatf("still for %0d cycles, preset at wake, clk_ready %.1f ns after it, next relock %.1f ns",
                           WATCH_CYCLES, lock_ns, relock_ns));
    endtask

    // Wait for preset after a release, then sleep in the given cycle of it
    task automatic cut_preset(input int cycle, output real vctrl_cut);
        int count;
        count = 0;
        while (preset_q !== 1'b1 && count < RESTART_CYCLES) begin
            @(posedge refclk);
            #(APART);
            count++;
        end
        check(preset_q === 1'b1 && preset_edge == mark_rises + 3, {"preset rose ", edge_text(preset_edge, 3)});
        repeat (cycle - 1) @(posedge refclk);
        check(preset_q === 1'b1, $sformatf("preset low in cycle %0d", cycle));
        sleep_now(cycle == 1 ? 1 : 6);
        #(tcq);
        vctrl_cut = core.vctrl;
    endtask

    // Sleep early in the first preset cycle and then late in the fourth, so
    // that the preset never completes and every wake presets again
    task automatic sleep_in_first_preset();
        real first_cut, last_cut;
        begin_case("sleep_in_first_preset");
        power_off(1'b0);
        release_por();
        cut_preset(1, first_cut);
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(5);
        cut_preset(4, last_cut);
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(2);
        expect_start(1'b1, wake_at, COLD_LIMIT_NS, lock_ns);
        settle();
        raise_sleep(3);
        stay_asleep(SLEEP_NS, 1'b0);
        drop_sleep(7);
        expect_start(1'b0, wake_at, RELOCK_LIMIT_NS, relock_ns);
        end_case($sformatf("cut at vctrl %.3f V and %.3f V, preset again at each wake, clk_ready %.1f ns after the third, next relock %.1f ns",
                           first_cut, last_cut, lock_ns, relock_ns));
    endtask

    initial begin
        wait (core.params_ready);

        // flop clock-to-Q at the supply of the parameter file, as in the co-simulation wrapper
        if (core.vdd_v < 1.71)      tcq = 0.68;
        else if (core.vdd_v > 1.89) tcq = 0.21;
        else                        tcq = 0.33;

        cold_start();
        for (int eighths = 0; eighths < 8; eighths++)
            wake_at_phase(eighths);
        sleep_after_arming();
        sleep_before_ready();
        wide_three_keep();
        wide_drop("wide_four_drop", 4);
        wide_drop("wide_twenty_then_quiet", 20);
        gated_clock();
        gap(1, 1'b0);
        gap(2, 1'b0);
        gap(4, 1'b0);
        gap(50, 1'b1);
        powerup_in_sleep();
        sleep_in_first_preset();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        wait (core.params_ready);
        repeat (WATCHDOG_CYCLES) #(period);
        $fatal(1, "ctrl_model: still running after %0d reference periods", WATCHDOG_CYCLES);
    end

endmodule
