`timescale 1ns / 1fs

// Timed real-number model of lipclk_core: refin, vcdl, pfd, lockwin, cp and lf.
// The line and the detector are edge events whose delays come from tables
// against vctrl, and vctrl is integrated between events from the pump, preset
// and leakage currents on the filter capacitance. Every figure comes from the
// parameter file named by +params=FILE, and the reader stops on a missing
// required key, a garbled line or an unsorted table.
module lipclk_model (
    input  logic refclk,
    input  logic preset,
    input  logic run,
    input  logic pump_en,
    input  logic pfd_en,
    output logic wide
);

    // Parameters

    localparam int TABLES     = 6;
    localparam int LINE_DELAY = 0;
    localparam int T0_DELAY   = 1;
    localparam int UP         = 2;
    localparam int DN         = 3;
    localparam int LEAK       = 4;
    localparam int PRESET     = 5;
    localparam int TABLE_MAX  = 512;
    localparam int MIN_POINTS = 8;
    localparam int SCALARS    = 10;
    localparam int OPTIONAL   = 3;

    // Tables may stop this close to the floor and to VDD
    localparam real COVER_V = 0.001;

    // Sub-steps of the vctrl integration, ns and V
    localparam real STEP_FLOWING = 1.0;
    localparam real STEP_QUIET   = 1000.0;
    localparam real STEP_DV      = 0.005;

    string table_names[TABLES] = '{"line_delay_ns", "t0_delay_ns", "up_ua", "dn_ua",
                                   "leak_pa", "preset_ua"};
    string scalar_names[SCALARS] = '{"vdd_v", "period_ns", "c_vctrl_pf", "reset_pulse_ps",
                                     "offset_ps", "window_lead_ps", "window_lag_ps",
                                     "step_sleep_mv", "step_wake_mv", "vctrl_floor_v"};

    // Files written before the pre-stage was measured on its own have no
    // t0_floor_v, and t0 then stops with the line as their tables say. A file
    // without up_floor_ua has no up floor.
    string optional_names[OPTIONAL] = '{"t0_floor_v", "up_floor_ua", "up_floor_delay_ns"};

    real table_v[TABLES][TABLE_MAX];
    real table_y[TABLES][TABLE_MAX];
    int  table_size[TABLES];
    real scalar_value[SCALARS];
    bit  scalar_seen[SCALARS];
    real optional_value[OPTIONAL];
    bit  optional_seen[OPTIONAL];

    real vdd_v, period_ns, c_vctrl_pf, reset_pulse_ps, offset_ps;
    real window_lead_ps, window_lag_ps, step_sleep_mv, step_wake_mv, vctrl_floor_v;
    real t0_floor_v, up_floor_ua, up_floor_delay_ns;
    string params_file;
    bit params_ready = 1'b0;

    // Observables for benches. phase_error_ps is t8b's edge minus t0b's at
    // the last comparison, positive when the feedback lags. line_dead is the
    // eight stages under vctrl_floor_v, t0_dead the pre-stage under t0_floor_v.
    real     vctrl = 0.0;
    bit      line_dead = 1'b1;
    bit      t0_dead = 1'b1;
    real     phase_error_ps = 0.0;
    longint  comparisons = 0;
    realtime compared_at = 0.0;
    event    compared;

    // Parameter file

    function automatic bit blank_or_comment(input string text);
        byte c;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (c == "#") return 1'b1;
            if (c != " " && c != "\t" && c != "\n" && c != "\r") return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic int table_index(input string name);
        for (int i = 0; i < TABLES; i++)
            if (table_names[i] == name) return i;
        return -1;
    endfunction

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++)
            if (scalar_names[i] == name) return i;
        return -1;
    endfunction

    function automatic int optional_index(input string name);
        for (int i = 0; i < OPTIONAL; i++)
            if (optional_names[i] == name) return i;
        return -1;
    endfunction

    task automatic read_params(input string path);
        integer fd, count, number, index;
        string text, kind, name, extra;
        real x, y;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
        number = 0;
        while (!$feof(fd)) begin
            text = "";
            if ($fgets(text, fd) == 0) break;
            number++;
            if (blank_or_comment(text)) continue;
            count = $sscanf(text, "%s", kind);
            if (kind == "s") begin
                count = $sscanf(text, "%s %s %f %s", kind, name, x, extra);
                if (count != 3) $fatal(1, "model: %s line %0d is garbled: %s", path, number, text);
                index = scalar_index(name);
                if (index >= 0) begin
                    if (scalar_seen[index])
                        $fatal(1, "model: %s line %0d repeats %s", path, number, name);
                    scalar_value[index] = x;
                    scalar_seen[index] = 1'b1;
                end
                index = optional_index(name);
                if (index >= 0) begin
                    if (optional_seen[index])
                        $fatal(1, "model: %s line %0d repeats %s", path, number, name);
                    optional_value[index] = x;
                    optional_seen[index] = 1'b1;
                end
            end else if (kind == "t") begin
                count = $sscanf(text, "%s %s %f %f %s", kind, name, x, y, extra);
                if (count != 4) $fatal(1, "model: %s line %0d is garbled: %s", path, number, text);
                index = table_index(name);
                if (index >= 0) begin
                    if (table_size[index] > 0 && x <= table_v[index][table_size[index] - 1])
                        $fatal(1, "model: %s line %0d: table %s is not in increasing vctrl",
                               path, number, name);
                    if (table_size[index] == TABLE_MAX)
                        $fatal(1, "model: %s line %0d: table %s has more than %0d points",
                               path, number, name, TABLE_MAX);
                    table_v[index][table_size[index]] = x;
                    table_y[index][table_size[index]] = y;
                    table_size[index]++;
                end
            end else begin
                $fatal(1, "model: %s line %0d is garbled: %s", path, number, text);
            end
        end
        $fclose(fd);

        for (int i = 0; i < SCALARS; i++)
            if (!scalar_seen[i]) $fatal(1, "model: %s has no scalar %s", path, scalar_names[i]);
        vdd_v          = scalar_value[0];
        period_ns      = scalar_value[1];
        c_vctrl_pf     = scalar_value[2];
        reset_pulse_ps = scalar_value[3];
        offset_ps      = scalar_value[4];
        window_lead_ps = scalar_value[5];
        window_lag_ps  = scalar_value[6];
        step_sleep_mv  = scalar_value[7];
        step_wake_mv   = scalar_value[8];
        vctrl_floor_v  = scalar_value[9];
        t0_floor_v     = optional_seen[0] ? optional_value[0] : vctrl_floor_v;
        up_floor_ua    = optional_seen[1] ? optional_value[1] : 0.0;
        up_floor_delay_ns = optional_seen[2] ? optional_value[2] : 0.0;
        if (up_floor_ua > 0.0 && !optional_seen[2])
            $fatal(1, "model: %s gives up_floor_ua without up_floor_delay_ns", path);
        if (vdd_v <= 0.0 || period_ns <= 0.0 || c_vctrl_pf <= 0.0 || reset_pulse_ps < 0.0 ||
            window_lead_ps <= 0.0 || window_lag_ps <= 0.0 || t0_floor_v < 0.0 ||
            t0_floor_v > vctrl_floor_v + COVER_V || up_floor_ua < 0.0 || up_floor_delay_ns < 0.0)
            $fatal(1, "model: %s has a scalar out of range", path);

        for (int i = 0; i < TABLES; i++) begin
            if (table_size[i] < MIN_POINTS)
                $fatal(1, "model: %s has %0d points of %s, at least %0d needed",
                       path, table_size[i], table_names[i], MIN_POINTS);
            if (table_v[i][0] > (i == T0_DELAY ? t0_floor_v : vctrl_floor_v) + COVER_V ||
                table_v[i][table_size[i] - 1] < vdd_v - COVER_V)
                $fatal(1, "model: %s: table %s does not cover %.3f V to %.3f V", path,
                       table_names[i], i == T0_DELAY ? t0_floor_v : vctrl_floor_v, vdd_v);
        end
        foreach (table_y[i, j])
            if ((i == LINE_DELAY || i == T0_DELAY) && j < table_size[i] && table_y[i][j] <= 0.0)
                $fatal(1, "model: %s: %s is not positive at %.3f V", path, table_names[i],
                       table_v[i][j]);
    endtask

    // Linear interpolation, end values held outside the table
    function automatic real table_at(input int index, input real volts);
        int low, high, middle;
        real share;
        low = 0;
        high = table_size[index] - 1;
        if (volts <= table_v[index][low]) return table_y[index][low];
        if (volts >= table_v[index][high]) return table_y[index][high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_v[index][middle] <= volts) low = middle;
            else high = middle;
        end
        share = (volts - table_v[index][low]) / (table_v[index][high] - table_v[index][low]);
        return table_y[index][low] + share * (table_y[index][high] - table_y[index][low]);
    endfunction

    function automatic real line_delay_at(input real volts);
        return table_at(LINE_DELAY, volts);
    endfunction

    function automatic real up_at(input real volts);
        return table_at(UP, volts);
    endfunction

    function automatic real dn_at(input real volts);
        return table_at(DN, volts);
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "model: no parameter file, give +params=FILE");
        read_params(params_file);
        params_ready = 1'b1;
    end

    // Filter

    // State that the integration sees. Each block below integrates up to the
    // present with the old state before it changes any of it.
    real     v = 0.0;
    realtime integrated_to = 0.0;
    bit      pump_on = 1'b0;
    bit      preset_on = 1'b0;
    logic    up = 1'b0;
    logic    dn = 1'b0;
    bit      floor_open = 1'b0;
    event    retime;

    // dV/dt in V/ns: uA over pF is 1e-3 V/ns, pA over pF is 1e-9 V/ns
    function automatic real slope(input real volts);
        real current_ua;
        current_ua = 0.0;
        if (pump_on) begin
            if (up) current_ua += table_at(UP, volts);
            if (up && floor_open) current_ua += up_floor_ua;
            if (dn) current_ua -= table_at(DN, volts);
        end else begin
            current_ua = table_at(LEAK, volts) * 1e-6;
        end
        if (preset_on) current_ua += table_at(PRESET, volts);
        return current_ua * 1e-3 / c_vctrl_pf;
    endfunction

    function automatic bit flowing();
        return preset_on || (pump_on && (up || dn));
    endfunction

    function automatic real clamp(input real volts);
        if (volts < 0.0) return 0.0;
        if (volts > vdd_v) return vdd_v;
        return volts;
    endfunction

    // A bench may hold vctrl, as a source would, until it lets go
    bit  held = 1'b0;
    real held_v = 0.0;

    function automatic void mark_levels();
        vctrl = v;
        line_dead = v < vctrl_floor_v;
        t0_dead = v < t0_floor_v;
    endfunction

    // Midpoint steps, at most 1 ns and 5 mV while a current flows
    task automatic advance();
        realtime now;
        real step, first, second;
        now = $realtime;
        if (!params_ready) return;
        if (held) begin
            v = held_v;
            integrated_to = now;
        end
        while (now - integrated_to > 1e-7) begin
            step = now - integrated_to;
            if (flowing() && step > STEP_FLOWING) step = STEP_FLOWING;
            if (step > STEP_QUIET) step = STEP_QUIET;
            first = slope(v);
            if (first * step > STEP_DV) step = STEP_DV / first;
            if (-first * step > STEP_DV) step = -STEP_DV / first;
            second = slope(clamp(v + 0.5 * step * first));
            v = clamp(v + step * second);
            integrated_to += step;
        end
        integrated_to = now;
        mark_levels();
    endtask

    task automatic jump(input real volts);
        if (held) return;
        v = clamp(v + volts);
        mark_levels();
    endtask

    task automatic hold_vctrl(input real volts);
        advance();
        held = 1'b1;
        held_v = clamp(volts);
        advance();
        -> retime;
    endtask

    task automatic release_vctrl();
        advance();
        held = 1'b0;
        -> retime;
    endtask

    // Keeps vctrl current for benches between events: every nanosecond while
    // a current flows, every microsecond otherwise
    always begin
        fork
            #(flowing() ? STEP_FLOWING : STEP_QUIET);
            @(retime);
        join_any
        disable fork;
        advance();
    end

    // The line's gate charge moves vctrl as it stops and starts
    always @(pump_en) begin
        if ((pump_en === 1'b1) != pump_on) begin
            advance();
            pump_on = pump_en === 1'b1;
            if (params_ready) jump((pump_on ? step_wake_mv : step_sleep_mv) * 1e-3);
            -> retime;
        end
    end

    always @(preset) begin
        if ((preset === 1'b1) != preset_on) begin
            advance();
            preset_on = preset === 1'b1;
            -> retime;
        end
    end

    // Reference input and line

    // refin passes NOT ref while run is high and holds line_in low otherwise,
    // so every stage sits with t0 high while the line is stopped
    logic line_in;
    logic t0b = 1'b1;
    logic t5b, t6b, t8b;

    assign line_in = (run === 1'b1) && (refclk === 1'b0);

    always @(line_in) begin
        advance();
        if (params_ready && !t0_dead)
            t0b <= #(table_at(T0_DELAY, v)) !line_in;
    end

    // Eight inverting stages, each taking an eighth of the line delay at the
    // vctrl of the moment its input moves. An edge already in flight so speeds
    // up or slows down with vctrl as in the circuit, and a line that drops
    // below its floor stops every edge where it is.
    logic [8:0] stage = 9'b101010101;

    always @(t0b) stage[0] = t0b;

    for (genvar k = 1; k <= 8; k++) begin : stages
        always @(stage[k - 1]) begin
            advance();
            if (params_ready && !line_dead)
                stage[k] <= #(table_at(LINE_DELAY, v) / 8.0) !stage[k - 1];
        end
    end

    // A stage that loses an edge while the line is dead still settles to the
    // inverse of its input, as static CMOS does, so a revived line is put back
    // in that state at once. Otherwise a lone lost edge would leave t8b of the
    // wrong sign and let the loop lock at one and a half periods.
    always @(line_dead)
        if (params_ready && !line_dead)
            for (int k = 1; k <= 8; k++)
                if (stage[k] == stage[k - 1]) stage[k] = !stage[k - 1];

    assign t5b = stage[5];
    assign t6b = stage[6];
    assign t8b = stage[8];

    // Detector

    logic    armed = 1'b0;
    bit      clearing = 1'b0;
    realtime up_at_time, dn_at_time;
    int      clear_request = 0;
    int      clear_due = 0;
    int      floor_request = 0;
    int      floor_due = 0;

    task automatic detector_set(input bit up_side);
        if (up_side ? up : dn) return;
        advance();
        if (up_side) begin
            up = 1'b1;
            up_at_time = $realtime;
            if (up_floor_ua > 0.0) begin
                floor_request++;
                floor_due <= #(up_floor_delay_ns) floor_request;
            end
        end else begin
            dn = 1'b1;
            dn_at_time = $realtime;
        end
        if (up && dn) begin
            clearing = 1'b1;
            clear_request++;
            clear_due <= #(reset_pulse_ps * 1e-3) clear_request;
        end
        -> retime;
    endtask

    // The charge that the sources deliver after their switches open, so that
    // equal edges give offset_ps of net charge; the reset pulse's DC mismatch
    // is already in the integration and is taken out of it
    task automatic detector_clear();
        real up_ua, dn_ua, charge_fc;
        advance();
        up = 1'b0;
        dn = 1'b0;
        clearing = 1'b0;
        floor_open = 1'b0;
        floor_request++;
        if (pump_on) begin
            up_ua = table_at(UP, v);
            dn_ua = table_at(DN, v);
            charge_fc = offset_ps * 1e-3 * (up_ua + dn_ua) / 2.0
                      - (up_ua - dn_ua) * reset_pulse_ps * 1e-3;
            jump(charge_fc * 1e-3 / c_vctrl_pf);
        end
        phase_error_ps = (dn_at_time - up_at_time) * 1e3;
        comparisons++;
        compared_at = $realtime;
        -> compared;
        -> retime;
    endtask

    // The arming edge itself finds the up flop still in reset
    always @(posedge t0b) begin
        if (armed && !clearing) detector_set(1'b1);
        if (pfd_en === 1'b1) armed = 1'b1;
    end

    always @(posedge t8b)
        if (armed && !clearing) detector_set(1'b0);

    always @(clear_due)
        if (clearing && clear_due == clear_request) detector_clear();

    // The up floor opens only once up has stayed set for up_floor_delay_ns
    always @(floor_due)
        if (up && floor_due == floor_request) begin
            advance();
            floor_open = 1'b1;
            -> retime;
        end

    always @(pfd_en)
        if (pfd_en !== 1'b1) begin
            advance();
            armed = 1'b0;
            up = 1'b0;
            dn = 1'b0;
            clearing = 1'b0;
            floor_open = 1'b0;
            clear_request++;
            floor_request++;
            -> retime;
        end

    // Lock window

    // lockwin's flops are held in reset while pfd_en is low. dead is high from
    // then until a comparison that a falling t8b edge preceded since the one
    // before, so a line that passes no edge never reads quiet.
    logic answered = 1'b0;
    logic dead = 1'b1;
    logic late = 1'b0;
    logic early = 1'b0;
    logic bad5 = 1'b0;
    logic bad6 = 1'b0;
    logic t0b_window = 1'b1;
    logic t8b_window = 1'b1;

    assign wide = dead || late || early || bad5 || bad6;

    always @(t0b) if (params_ready) t0b_window <= #(window_lag_ps * 1e-3) t0b;
    always @(t8b) if (params_ready) t8b_window <= #(window_lead_ps * 1e-3) t8b;

    always @(negedge t8b)
        if (pfd_en === 1'b1) answered = 1'b1;

    // Harmonic check: t5b low and t6b high at the t0b edge in a 1T lock
    always @(posedge t0b)
        if (pfd_en === 1'b1) begin
            dead = !answered;
            answered = 1'b0;
            bad5 = t5b;
            bad6 = !t6b;
        end

    always @(posedge t0b_window)
        if (pfd_en === 1'b1) late = !t8b;

    always @(posedge t8b_window)
        if (pfd_en === 1'b1) early = !t0b;

    always @(pfd_en)
        if (pfd_en !== 1'b1) begin
            answered = 1'b0;
            dead = 1'b1;
            late = 1'b0;
            early = 1'b0;
            bad5 = 1'b0;
            bad6 = 1'b0;
        end

endmodule
