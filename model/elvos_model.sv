// Elvos real-number model

`timescale 1ns / 1ps

module elvos_model (
    input  logic              clk,
    input  logic              rst,
    input  logic [63:0]       vin,
    output logic              y1,
    output logic              y2,
    output logic signed [2:0] y
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real PI = 3.141592653589793;
    localparam real CLOCK_HZ = 2.56e6;
    // $dist_normal returns integers, so a draw is made in millionths of a sigma
    localparam int NORMAL_SCALE = 1000000;
    localparam real NORMAL_UNIT = 1.0e-6;
    localparam int FLICKER_POLES = 7;

    // parameters from the file
    real fs_v, a, c, ca, d;
    real ota1_gain_db, ota1_gain_swing_db, ota1_swing_v;
    real ota2_gain_db, ota2_gain_swing_db, ota2_swing_v;
    real settle1_tau_ns, settle1_slew_v_per_ns, settle2_tau_ns, settle2_slew_v_per_ns, phase_ns, ref_delay_ns;
    real nonlin1_k2, nonlin1_k3, ref_gain1, coupling1;
    real cs1_f, cs2_f, temp_c;
    real white1_v2, switch1_v2, current1_v2, white2_v2, switch2_v2, current2_v2;
    real flicker1_v2, flicker2_v2;
    real comp1_offset_v, comp2_offset_v;

    string file_names[$];
    real file_values[$];
    bit file_used[$];

    // state
    real u1, u2;
    logic signed [1:0] y1_last, y2_last;
    real flicker1_state[FLICKER_POLES];
    real flicker2_state[FLICKER_POLES];
    real flicker_pole[FLICKER_POLES];
    real flicker1_drive[FLICKER_POLES];
    real flicker2_drive[FLICKER_POLES];
    real sample1_rms, sample2_rms, white1_rms, switch1_rms, current1_rms, white2_rms, switch2_rms, current2_rms;
    real flicker2_referral, settle1_ns;
    real level1_last;
    string sources;

    // one stream for each noise source, so that a source's level never moves another's draw
    integer seed;
    integer seed_sample1, seed_sample2, seed_noise1, seed_noise2, seed_flicker1, seed_flicker2;
    integer seed_switch1, seed_switch2, seed_current1, seed_current2;

    // Return the value of a parameter read from the file, or stop if it is missing.
    function automatic real parameter_value(input string name);
        for (int i = 0; i < file_names.size(); i++) begin
            if (file_names[i] == name) begin
                file_used[i] = 1'b1;
                return file_values[i];
            end
        end
        $fatal(1, "elvos_model: parameter '%s' is missing", name);
        return 0.0;
    endfunction

    // Read "name value" lines with '#' comments into the file lists.
    task automatic read_parameters(input string path);
        integer channel, count, number;
        string line, name, rest;
        real value;
        channel = $fopen(path, "r");
        if (channel == 0) $fatal(1, "elvos_model: cannot open parameter file '%s'", path);
        number = 0;
        while ($fgets(line, channel)) begin
            number++;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            end
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0) continue;
            if (count != 2) $fatal(1, "elvos_model: %s:%0d is not 'name value': %s", path, number, line);
            for (int i = 0; i < file_names.size(); i++) begin
                if (file_names[i] == name) $fatal(1, "elvos_model: %s:%0d repeats '%s'", path, number, name);
            end
            file_names.push_back(name);
            file_values.push_back(value);
            file_used.push_back(1'b0);
        end
        $fclose(channel);
    endtask

    // Gain in dB falls with the square of the output from its balance value
    // through the swing point. It is held at 0 dB or more to keep the update
    // defined far outside the swing.
    function automatic real open_loop_gain(input real output_v, input real balance_db,
                                           input real swing_db, input real swing_v);
        real level_db;
        level_db = balance_db + (swing_db - balance_db) * (output_v / swing_v) ** 2;
        return 10.0 ** ((level_db > 0.0 ? level_db : 0.0) / 20.0);
    endfunction

    // Switched-capacitor integrator with a finite gain A at its output level:
    // u_next*(1 + (1 + ratio)/A(u_next)) = u*(1 + 1/A(u)) + charge, where ratio
    // is the total sampling capacitance over the integrating capacitor. The
    // new output level is found by two fixed-point passes.
    function automatic real integrate(input real u, input real charge, input real ratio,
                                      input real balance_db, input real swing_db, input real swing_v);
        real held, next;
        held = u * (1.0 + 1.0 / open_loop_gain(u, balance_db, swing_db, swing_v));
        next = u + charge;
        repeat (2) begin
            next = (held + charge) / (1.0 + (1.0 + ratio) / open_loop_gain(next, balance_db, swing_db, swing_v));
        end
        return next;
    endfunction

    // Part of a step still missing at the end of phase 2: the output slews
    // until the error is within slew*tau and then settles with tau.
    function automatic real unsettled(input real step, input real tau_ns, input real slew_v_per_ns,
                                      input real phase);
        real size, linear_v, slew_ns, sign;
        size = step < 0.0 ? -step : step;
        sign = step < 0.0 ? -1.0 : 1.0;
        linear_v = slew_v_per_ns * tau_ns;
        if (size > linear_v) begin
            slew_ns = (size - linear_v) / slew_v_per_ns;
            if (slew_ns >= phase) return sign * (size - slew_v_per_ns * phase);
            if (tau_ns <= 0.0) return 0.0;
            return sign * linear_v * $exp(-(phase - slew_ns) / tau_ns);
        end
        if (tau_ns <= 0.0) return 0.0;
        return step * $exp(-phase / tau_ns);
    endfunction

    // Whether a noise source is on: every source without +sources=, none with
    // +sources=none, else those named in the comma-separated list.
    function automatic bit source_on(input string name);
        int start;
        if (sources == "") return 1'b1;
        start = 0;
        for (int i = 0; i <= sources.len(); i++) begin
            if (i == sources.len() || sources[i] == ",") begin
                if (i > start && sources.substr(start, i - 1) == name) return 1'b1;
                start = i + 1;
            end
        end
        return 1'b0;
    endfunction

    // Stop on a coefficient or circuit value that the equations cannot use.
    task automatic require_positive(input string name, input real value);
        if (!(value > 0.0)) $fatal(1, "elvos_model: %s must be positive, got %g", name, value);
    endtask

    task automatic require_not_negative(input string name, input real value);
        if (!(value >= 0.0)) $fatal(1, "elvos_model: %s must not be negative, got %g", name, value);
    endtask

    // read the parameters
    initial begin
        string path;
        real temperature_k;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "elvos_model: +params=FILE is missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "elvos_model: +seed=N is missing");
        read_parameters(path);

        fs_v = parameter_value("fs_v");
        a = parameter_value("a");
        c = parameter_value("c");
        ca = parameter_value("ca");
        d = parameter_value("d");
        ota1_gain_db = parameter_value("ota1_gain_db");
        ota1_gain_swing_db = parameter_value("ota1_gain_swing_db");
        ota1_swing_v = parameter_value("ota1_swing_v");
        ota2_gain_db = parameter_value("ota2_gain_db");
        ota2_gain_swing_db = parameter_value("ota2_gain_swing_db");
        ota2_swing_v = parameter_value("ota2_swing_v");
        settle1_tau_ns = parameter_value("settle1_tau_ns");
        settle1_slew_v_per_ns = parameter_value("settle1_slew_v_per_ns");
        settle2_tau_ns = parameter_value("settle2_tau_ns");
        settle2_slew_v_per_ns = parameter_value("settle2_slew_v_per_ns");
        phase_ns = parameter_value("phase_ns");
        ref_delay_ns = parameter_value("ref_delay_ns");
        nonlin1_k2 = parameter_value("nonlin1_k2");
        nonlin1_k3 = parameter_value("nonlin1_k3");
        ref_gain1 = parameter_value("ref_gain1");
        coupling1 = parameter_value("coupling1");
        cs1_f = parameter_value("cs1_f");
        cs2_f = parameter_value("cs2_f");
        temp_c = parameter_value("temp_c");
        white1_v2 = parameter_value("white1_v2");
        switch1_v2 = parameter_value("switch1_v2");
        current1_v2 = parameter_value("current1_v2");
        white2_v2 = parameter_value("white2_v2");
        switch2_v2 = parameter_value("switch2_v2");
        current2_v2 = parameter_value("current2_v2");
        flicker1_v2 = parameter_value("flicker1_v2");
        flicker2_v2 = parameter_value("flicker2_v2");
        comp1_offset_v = parameter_value("comp1_offset_v");
        comp2_offset_v = parameter_value("comp2_offset_v");
        for (int i = 0; i < file_names.size(); i++) begin
            if (!file_used[i]) $fatal(1, "elvos_model: unknown parameter '%s' in %s", file_names[i], path);
        end

        // check the ranges
        require_positive("fs_v", fs_v);
        require_positive("a", a);
        require_positive("c", c);
        require_not_negative("ca", ca);
        require_positive("d", d);
        require_positive("ota1_swing_v", ota1_swing_v);
        require_positive("ota2_swing_v", ota2_swing_v);
        require_not_negative("settle1_tau_ns", settle1_tau_ns);
        require_not_negative("settle2_tau_ns", settle2_tau_ns);
        require_positive("settle1_slew_v_per_ns", settle1_slew_v_per_ns);
        require_positive("settle2_slew_v_per_ns", settle2_slew_v_per_ns);
        require_positive("phase_ns", phase_ns);
        require_not_negative("ref_delay_ns", ref_delay_ns);
        require_positive("phase_ns - ref_delay_ns", phase_ns - ref_delay_ns);
        require_positive("ref_gain1", ref_gain1);
        require_positive("cs1_f", cs1_f);
        require_positive("cs2_f", cs2_f);
        require_not_negative("temperature in kelvin", temp_c + ZERO_CELSIUS);
        require_not_negative("white1_v2", white1_v2);
        require_not_negative("switch1_v2", switch1_v2);
        require_not_negative("current1_v2", current1_v2);
        require_not_negative("white2_v2", white2_v2);
        require_not_negative("switch2_v2", switch2_v2);
        require_not_negative("current2_v2", current2_v2);
        require_not_negative("flicker1_v2", flicker1_v2);
        require_not_negative("flicker2_v2", flicker2_v2);

        // Stage 1 settles from the turn-on of its reference switches.
        settle1_ns = phase_ns - ref_delay_ns;

        // derive the noise sizes of the sources that are on
        if (!$value$plusargs("sources=%s", sources)) sources = "";
        temperature_k = temp_c + ZERO_CELSIUS;
        sample1_rms = source_on("sample1") ? $sqrt(2.0 * BOLTZMANN * temperature_k / cs1_f) : 0.0;
        sample2_rms = source_on("sample2") ? $sqrt(2.0 * BOLTZMANN * temperature_k / cs2_f) : 0.0;
        white1_rms = source_on("white1") ? $sqrt(white1_v2) : 0.0;
        switch1_rms = source_on("switch1") ? $sqrt(switch1_v2) : 0.0;
        current1_rms = source_on("current1") ? $sqrt(current1_v2) : 0.0;
        white2_rms = source_on("white2") ? $sqrt(white2_v2) : 0.0;
        switch2_rms = source_on("switch2") ? $sqrt(switch2_v2) : 0.0;
        current2_rms = source_on("current2") ? $sqrt(current2_v2) : 0.0;
        if (!source_on("flicker1")) flicker1_v2 = 0.0;
        if (!source_on("flicker2")) flicker2_v2 = 0.0;

        // OTA noise reaches stage 2 through its whole sampling capacitance, so it is
        // scaled to stage 2's input by (c + ca + d)/c. Stage 1 has one capacitor,
        // so its factor is 1.
        flicker2_referral = (c + ca + d) / c;

        // Approximate flicker_v2/f by first-order lowpass sections a decade apart
        // from 1 Hz to 1 MHz, each of variance flicker_v2*ln(10) (ripple +-0.3 dB).
        // Each section starts from its own stationary spread because the 1 Hz
        // section would not settle within a record.
        seed_sample1 = seed * 7919 + 101;
        seed_sample2 = seed * 7919 + 211;
        seed_noise1 = seed * 7919 + 307;
        seed_noise2 = seed * 7919 + 401;
        seed_flicker1 = seed * 7919 + 503;
        seed_flicker2 = seed * 7919 + 601;
        seed_switch1 = seed * 7919 + 701;
        seed_switch2 = seed * 7919 + 809;
        seed_current1 = seed * 7919 + 907;
        seed_current2 = seed * 7919 + 1009;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            real spread;
            flicker_pole[k] = $exp(-2.0 * PI * (10.0 ** k) / CLOCK_HZ);
            spread = $sqrt($ln(10.0) * flicker1_v2);
            flicker1_drive[k] = spread * $sqrt(1.0 - flicker_pole[k] ** 2);
            flicker1_state[k] = spread * $dist_normal(seed_flicker1, 0, NORMAL_SCALE) * NORMAL_UNIT;
            spread = $sqrt($ln(10.0) * flicker2_v2);
            flicker2_drive[k] = spread * $sqrt(1.0 - flicker_pole[k] ** 2);
            flicker2_state[k] = spread * $dist_normal(seed_flicker2, 0, NORMAL_SCALE) * NORMAL_UNIT;
        end
    end

    // one modulator cycle a rising edge
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            u1 = 0.0;
            u2 = 0.0;
            level1_last = 1.0;
            y1_last <= '0;
            y2_last <= '0;
            y <= '0;
            y1 <= 1'b0;
            y2 <= 1'b0;
        end else begin
            real level1, level2, x_v, v, flicker1_v, flicker2_v, u1_seen;
            real charge1, charge2, target1, target2;
            logic signed [1:0] y1_now, y2_now;

            // decide on the held outputs, each offset added to its output
            level1 = u1 + comp1_offset_v >= 0.0 ? 1.0 : -1.0;
            level2 = u2 + comp2_offset_v >= 0.0 ? 1.0 : -1.0;
            y1_now = level1 > 0.0 ? 2'sd1 : -2'sd1;
            y2_now = level2 > 0.0 ? 2'sd1 : -2'sd1;

            // Advance the flicker sections. A silent source is skipped to halve the
            // run time, which leaves the other streams' draws unchanged.
            flicker1_v = 0.0;
            flicker2_v = 0.0;
            if (flicker1_v2 > 0.0) begin
                for (int k = 0; k < FLICKER_POLES; k++) begin
                    flicker1_state[k] = flicker_pole[k] * flicker1_state[k]
                        + flicker1_drive[k] * $dist_normal(seed_flicker1, 0, NORMAL_SCALE) * NORMAL_UNIT;
                    flicker1_v += flicker1_state[k];
                end
            end
            if (flicker2_v2 > 0.0) begin
                for (int k = 0; k < FLICKER_POLES; k++) begin
                    flicker2_state[k] = flicker_pole[k] * flicker2_state[k]
                        + flicker2_drive[k] * $dist_normal(seed_flicker2, 0, NORMAL_SCALE) * NORMAL_UNIT;
                    flicker2_v += flicker2_state[k];
                end
            end

            // Stage 1 samples the input on Cs1. The bottom plates' move from the last
            // reference to the input reaches U1 through their wiring to the summing
            // nodes, after the decision.
            x_v = $bitstoreal(vin) + sample1_rms * $dist_normal(seed_sample1, 0, NORMAL_SCALE) * NORMAL_UNIT;
            u1 += coupling1 * (x_v - level1_last * fs_v);

            // stage 1 moves a*FS*(x - ref_gain1*y + k2*v^2 + k3*v^3), v = x - y, and the coupling back
            v = x_v / fs_v - level1;
            charge1 = a * fs_v * (x_v / fs_v - ref_gain1 * level1 + nonlin1_k2 * v ** 2 + nonlin1_k3 * v ** 3)
                + coupling1 * (level1 * fs_v - x_v)
                + a * (white1_rms * $dist_normal(seed_noise1, 0, NORMAL_SCALE) * NORMAL_UNIT
                    + switch1_rms * $dist_normal(seed_switch1, 0, NORMAL_SCALE) * NORMAL_UNIT
                    + current1_rms * $dist_normal(seed_current1, 0, NORMAL_SCALE) * NORMAL_UNIT + flicker1_v);
            level1_last = level1;

            // stage 2: sample U1 on Cs2, then move c*U1 - ca*FS*Y1 - d*FS*Y2
            u1_seen = u1 + sample2_rms * $dist_normal(seed_sample2, 0, NORMAL_SCALE) * NORMAL_UNIT
                + white2_rms * $dist_normal(seed_noise2, 0, NORMAL_SCALE) * NORMAL_UNIT
                + switch2_rms * $dist_normal(seed_switch2, 0, NORMAL_SCALE) * NORMAL_UNIT
                + current2_rms * $dist_normal(seed_current2, 0, NORMAL_SCALE) * NORMAL_UNIT
                + flicker2_referral * flicker2_v;
            charge2 = c * u1_seen - ca * fs_v * level1 - d * fs_v * level2;

            // integrate with finite gain, then take off what has not settled
            target1 = integrate(u1, charge1, a, ota1_gain_db, ota1_gain_swing_db, ota1_swing_v);
            target2 = integrate(u2, charge2, c + ca + d, ota2_gain_db, ota2_gain_swing_db, ota2_swing_v);
            u1 = target1 - unsettled(target1 - u1, settle1_tau_ns, settle1_slew_v_per_ns, settle1_ns);
            u2 = target2 - unsettled(target2 - u2, settle2_tau_ns, settle2_slew_v_per_ns, phase_ns);

            // combine as the combiner does: y = Y1[n-1] + Y2[n] - Y2[n-1]
            y <= y1_last + y2_now - y2_last;
            y1_last <= y1_now;
            y2_last <= y2_now;
            y1 <= level1 > 0.0;
            y2 <= level2 > 0.0;
        end
    end

endmodule
