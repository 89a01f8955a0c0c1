`timescale 1ns/1fs

module kahla_ctrl_tb;

    // CONSTANTS
    localparam real PERIOD    = 390.625;    // 2.56 MHz
    localparam real HALF      = PERIOD / 2.0;
    localparam real SLOPE     = 6.5e-6;     // stand-in ramp, V/ns
    localparam real TOL       = 0.01;       // ns
    localparam int  LATENCY   = 0;          // half-cycles between the first high sample and the code
    localparam int  LAST_CODE = 610;        // last trip index whose pair is seen before the window end
    localparam int  NEVER     = 4000;       // crossing beyond the window, half-cycles
    localparam real START_DELAY = 2.0 * PERIOD;  // edge that samples START to the accepting edge

    // DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       wake = 1'b0;
    logic       start = 1'b0;
    logic       comp_ramp = 1'b0;
    logic       comp_glitch = 1'b0;
    wire        comp = comp_ramp || comp_glitch;
    wire  [9:0] code;
    wire        done, ovr, ready, sample, reset_n, awake, ph1, ph2;
    wire        reset = !reset_n;
    wire        sleep = !awake;

    kahla_ctrl dut (
        .clk(clk), .rst_n(rst_n), .wake(wake), .start(start), .comp(comp),
        .code(code), .done(done), .ovr(ovr), .ready(ready), .sample(sample),
        .reset_n(reset_n), .awake(awake), .ph1(ph1), .ph2(ph2)
    );

    initial forever begin
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    // FAILURE COUNT
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic bit near(input real actual, input real expected);
        return (actual - expected < TOL) && (expected - actual < TOL);
    endfunction

    task automatic check_time(input string what, input real actual, input real expected);
        if (!near(actual, expected))
            fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, actual, expected));
    endtask

    task automatic check_bit(input string what, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    // RAMP AND COMPARATOR STAND-IN
    // COMP rises when the ramp, released by the falling RESET, passes VIN, and falls
    // when RESET rises again. An optional glitch is laid on top of it. A negative VIN
    // puts COMP high from the start of sampling, as an input below the trip offset would.
    real vin = 1.0;
    real glitch_at = -1.0;                  // ns after release, negative for none
    real glitch_width = 0.0;
    real release_t = 0.0;
    real cross_t = 0.0;
    bit  crossed = 1'b0;

    initial forever begin
        @(negedge reset);
        release_t = $realtime;
        if (vin <= 0.0) begin
            @(posedge reset);
        end else begin
            crossed = 1'b0;
            fork : ramp_run
                begin
                    #(vin / SLOPE);
                    comp_ramp = 1'b1;
                    cross_t = $realtime;
                    crossed = 1'b1;
                end
                begin
                    if (glitch_at >= 0.0) begin
                        #(glitch_at);
                        comp_glitch = 1'b1;
                        #(glitch_width);
                        comp_glitch = 1'b0;
                    end
                end
                begin
                    @(posedge reset);
                    disable ramp_run;
                end
            join
        end
        comp_ramp = 1'b0;
        comp_glitch = 1'b0;
    end

    always @(posedge sample)
        if (vin <= 0.0) begin
            comp_ramp = 1'b1;
            cross_t = $realtime;
            crossed = 1'b1;
        end

    task automatic set_crossing(input real half_cycles);
        vin = half_cycles * HALF * SLOPE;
    endtask

    // EVENT RECORDS
    real sample_rise_t, sample_fall_t, reset_rise_t, reset_fall_t;
    real done_rise_t, done_fall_t, ready_rise_t, ready_fall_t;
    real sleep_rise_t, sleep_fall_t, ovr_fall_t;
    int  sample_rises = 0;
    int  done_pulses = 0;

    always @(posedge sample) begin
        sample_rise_t = $realtime;
        sample_rises++;
    end
    always @(negedge sample) sample_fall_t = $realtime;
    always @(posedge reset)  reset_rise_t = $realtime;
    always @(negedge reset)  reset_fall_t = $realtime;
    always @(posedge done) begin
        done_rise_t = $realtime;
        done_pulses++;
    end
    always @(negedge done)  done_fall_t = $realtime;
    always @(posedge ready) ready_rise_t = $realtime;
    always @(negedge ready) ready_fall_t = $realtime;
    always @(posedge sleep) sleep_rise_t = $realtime;
    always @(negedge sleep) sleep_fall_t = $realtime;
    always @(negedge ovr)   ovr_fall_t = $realtime;

    // PUMP PHASE REFERENCE
    // Steps count rising edges since the last restart. A sleep entry restarts the
    // divider on the edge after SLEEP rises, with both phases low for that cycle.
    int pump_step = 0;
    bit restart_due = 1'b0;
    bit sleep_before = 1'b1;
    bit ph1_before = 1'b0;
    bit ph2_before = 1'b0;
    bit checks_on = 1'b0;

    task automatic check_pump();
        bit want1, want2;
        int n;
        want1 = 1'b0;
        want2 = 1'b0;
        if (rst_n && pump_step > 0) begin
            n = pump_step - 1;
            if (n < 256) begin
                want1 = (n % 16) < 7;
                want2 = (n % 16) >= 8 && (n % 16) < 15;
            end else begin
                want1 = (n % 256) < 127;
                want2 = (n % 256) >= 128 && (n % 256) < 255;
            end
        end
        if (ph1 !== want1 || ph2 !== want2)
            fail($sformatf("pump step %0d: ph1 ph2 = %b %b, expected %b %b",
                           pump_step, ph1, ph2, want1, want2));
        if ((ph1_before && ph2) || (ph2_before && ph1))
            fail("pump phases changed over with no gap cycle");
        ph1_before = ph1;
        ph2_before = ph2;
    endtask

    task automatic check_outputs();
        if (^{code, done, ovr, ready, sample, reset, sleep, ph1, ph2} === 1'bx)
            fail($sformatf("unknown output %b", {code, done, ovr, ready, sample, reset, sleep, ph1, ph2}));
        if (sleep && (!reset || sample || ready))
            fail($sformatf("in sleep reset sample ready = %b %b %b", reset, sample, ready));
    endtask

    always @(posedge clk) begin
        if (!rst_n) begin
            pump_step = 0;
            restart_due = 1'b0;
        end else if (restart_due) begin
            pump_step = 0;
            restart_due = 1'b0;
        end else begin
            pump_step++;
        end
        #1;
        if (checks_on) begin
            check_pump();
            check_outputs();
        end
        if (!rst_n)
            sleep_before = 1'b1;
        else begin
            if (sleep && !sleep_before)
                restart_due = 1'b1;
            sleep_before = sleep;
        end
    end

    always @(ph1 or ph2)
        if (ph1 === 1'b1 && ph2 === 1'b1)
            fail("ph1 and ph2 high together");

    // PUMP PULSE LOG
    real log_from = 0.0;
    real ph1_up = 0.0, ph2_up = 0.0;
    real ph1_rises [0:31];
    int  ph1_widths [0:31];
    int  ph2_widths [0:31];
    int  ph1_pulses = 0, ph2_pulses = 0;

    always @(posedge ph1) ph1_up = $realtime;
    always @(posedge ph2) ph2_up = $realtime;
    always @(negedge ph1)
        if (ph1_up >= log_from && ph1_pulses < 32) begin
            ph1_rises[ph1_pulses] = ph1_up;
            ph1_widths[ph1_pulses] = $rtoi(($realtime - ph1_up) / PERIOD + 0.5);
            ph1_pulses++;
        end
    always @(negedge ph2)
        if (ph2_up >= log_from && ph2_pulses < 32) begin
            ph2_widths[ph2_pulses] = $rtoi(($realtime - ph2_up) / PERIOD + 0.5);
            ph2_pulses++;
        end

    task automatic clear_pump_log(input real from);
        log_from = from;
        ph1_pulses = 0;
        ph2_pulses = 0;
    endtask

    // Sixteen fast periods (7 high, gap, 7 high, gap) and then the 256-cycle period.
    task automatic check_fast_refresh(input string label, input real first_rise);
        if (ph1_pulses < 18 || ph2_pulses < 18) begin
            fail($sformatf("%s: %0d ph1 and %0d ph2 pulses logged", label, ph1_pulses, ph2_pulses));
            return;
        end
        check_time({label, " first ph1 rise"}, ph1_rises[0], first_rise);
        for (int i = 0; i < 18; i++) begin
            if (ph1_widths[i] != (i < 16 ? 7 : 127))
                fail($sformatf("%s: ph1 pulse %0d is %0d cycles", label, i, ph1_widths[i]));
            if (ph2_widths[i] != (i < 16 ? 7 : 127))
                fail($sformatf("%s: ph2 pulse %0d is %0d cycles", label, i, ph2_widths[i]));
        end
        for (int i = 0; i < 17; i++)
            check_time($sformatf("%s ph1 rise %0d", label, i + 1), ph1_rises[i + 1],
                       ph1_rises[i] + (i < 16 ? 16.0 : 256.0) * PERIOD);
    endtask

    // CONVERSION HELPERS
    int  dones_before = 0;
    int  samples_before = 0;
    bit  ovr_before = 1'b0;

    task automatic begin_conversion(output real accept_t);
        wait (ready === 1'b1);
        @(negedge clk);
        dones_before = done_pulses;
        samples_before = sample_rises;
        ovr_before = ovr;
        start = 1'b1;
        @(posedge clk);
        accept_t = $realtime + START_DELAY;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Runs to the conversion's last cycle, then checks every edge of it.
    task automatic finish_conversion(input real accept_t, input string label);
        real release_edge, latch_t;
        int  trip, latch;
        bit  over;

        #(accept_t + 319.0 * PERIOD + 2.0 - $realtime);

        release_edge = accept_t + 9.0 * PERIOD;
        check_time({label, " sample rise"}, sample_rise_t, accept_t);
        check_time({label, " sample fall"}, sample_fall_t, accept_t + 8.0 * PERIOD);
        check_time({label, " ramp release"}, reset_fall_t, release_edge);
        check_time({label, " ready fall"}, ready_fall_t, accept_t);
        check_time({label, " ready rise"}, ready_rise_t, accept_t + 319.0 * PERIOD);
        if (sample_rises != samples_before + 1)
            fail($sformatf("%s: %0d conversions began", label, sample_rises - samples_before));
        if (done_pulses != dones_before + 1) begin
            fail($sformatf("%s: %0d done pulses", label, done_pulses - dones_before));
            return;
        end

        trip = crossed ? $rtoi($ceil((cross_t - release_t) / HALF)) : NEVER;
        if (trip < 0)
            trip = 0;
        over = trip > LAST_CODE;
        if (over) begin
            latch_t = accept_t + 316.0 * PERIOD;
            check_bit({label, " ovr"}, ovr, 1'b1);
            if (code !== 10'd1023)
                fail($sformatf("%s: code %0d at over-range", label, code));
        end else begin
            latch = trip + (trip % 2 == 0 ? 4 : 5);
            latch_t = release_edge + latch * HALF;
            check_bit({label, " ovr"}, ovr, 1'b0);
            if (code !== 10'(trip + LATENCY))
                fail($sformatf("%s: code %0d, crossing %0.4f half-cycles after release expects %0d",
                               label, code, (cross_t - release_t) / HALF, trip + LATENCY));
        end
        check_time({label, " done rise"}, done_rise_t, latch_t);
        check_time({label, " done fall"}, done_fall_t, latch_t + PERIOD);
        check_time({label, " ramp reset"}, reset_rise_t, latch_t);
        if (ovr_before && !over)
            check_time({label, " ovr clear"}, ovr_fall_t, accept_t);

        // awake and idle in the last cycle
        check_bit({label, " sleep"}, sleep, 1'b0);
        check_bit({label, " reset"}, reset, 1'b1);
        check_bit({label, " sample"}, sample, 1'b0);
        check_bit({label, " ready"}, ready, 1'b1);
    endtask

    task automatic convert(input real half_cycles, input string label);
        real accept_t;
        set_crossing(half_cycles);
        begin_conversion(accept_t);
        finish_conversion(accept_t, label);
        @(posedge clk);
    endtask

    // Raises start after a falling edge so that exactly the given rising edges sample it.
    task automatic pulse_start(input int edges);
        @(negedge clk);
        start = 1'b1;
        repeat (edges) @(negedge clk);
        start = 1'b0;
    endtask

    // Wakes at a given delay after a rising edge and checks that sleep falls two edges later.
    task automatic wake_up(input real offset, output real wake_t, output real awake_edge);
        @(posedge clk);
        awake_edge = $realtime + 2.0 * PERIOD;
        #(offset);
        wake_t = $realtime;
        wake = 1'b1;
        #(awake_edge - $realtime + 1.0);
        check_time("sleep fall after wake", sleep_fall_t, awake_edge);
    endtask

    // Drops wake and returns the edge that restarts the pump divider.
    task automatic fall_asleep(output real restart_edge);
        real asleep_edge;
        @(posedge clk);
        #(PERIOD / 3.0);
        wake = 1'b0;
        asleep_edge = $realtime - PERIOD / 3.0 + 2.0 * PERIOD;
        restart_edge = asleep_edge + PERIOD;
        #(asleep_edge - $realtime + 1.0);
        check_time("sleep rise after wake fall", sleep_rise_t, asleep_edge);
    endtask

    // Raises START at a phase of CLK after the next rising edge, one period and 2 ns long, and
    // checks the conversion. At phase 0 START moves with the edge, and either of the two
    // accepting edges is right.
    task automatic start_at_phase(input int phase, input real half_cycles);
        real edge_t, accept_t;
        string label;
        label = $sformatf("start phase %0d/16", phase);
        set_crossing(half_cycles);
        wait (ready === 1'b1);
        @(negedge clk);
        samples_before = sample_rises;
        dones_before = done_pulses;
        ovr_before = ovr;
        @(posedge clk);
        edge_t = $realtime;
        #(phase * PERIOD / 16.0);
        start = 1'b1;
        #(PERIOD + 2.0);
        start = 1'b0;
        accept_t = edge_t + PERIOD + START_DELAY;
        #(edge_t + PERIOD + START_DELAY + 1.0 - $realtime);
        if (phase == 0 && sample_rises == samples_before + 1 && near(sample_rise_t, edge_t + START_DELAY))
            accept_t = edge_t + START_DELAY;
        finish_conversion(accept_t, label);
        @(posedge clk);
    endtask

    // Holds RST_N low for three periods, releases it at a given delay after a rising edge with
    // WAKE and START high, and checks wake, READY, the fast refresh and the first conversion.
    task automatic release_reset(input real offset, input string label);
        real edge_t, release_t, first_edge, awake_at, accept_t;
        set_crossing(150.5);
        wake = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #(PERIOD / 3.0);
        rst_n = 1'b0;
        @(posedge clk);
        edge_t = $realtime + 2.0 * PERIOD;
        #(edge_t + offset - $realtime);
        release_t = $realtime;
        clear_pump_log(release_t);
        rst_n = 1'b1;
        first_edge = edge_t + $ceil((release_t - edge_t) / PERIOD) * PERIOD;
        awake_at = first_edge + PERIOD;
        accept_t = awake_at + 47.0 * PERIOD;
        samples_before = sample_rises;
        dones_before = done_pulses;
        ovr_before = 1'b0;
        #(awake_at + 1.0 - $realtime);
        check_time({label, " sleep fall"}, sleep_fall_t, awake_at);
        #(accept_t + HALF - $realtime);
        check_time({label, " ready"}, ready_rise_t, awake_at + 46.0 * PERIOD);
        start = 1'b0;
        finish_conversion(accept_t, label);
        #(first_edge + 900.0 * PERIOD - $realtime);
        check_fast_refresh(label, first_edge);
    endtask

    // TESTS
    real accept_t, wake_t, awake_edge, restart_edge, t0;
    int  dones_held, samples_held;
    bit  finished = 1'b0;
    real phases [0:3];
    real edges [0:9];

    initial begin
        // RESET AND FAST REFRESH
        #(3.0 * PERIOD);
        check_bit("sleep in reset", sleep, 1'b1);
        check_bit("reset in reset", reset, 1'b1);
        check_bit("sample in reset", sample, 1'b0);
        check_bit("ready in reset", ready, 1'b0);
        check_bit("ph1 in reset", ph1, 1'b0);
        check_bit("ph2 in reset", ph2, 1'b0);
        checks_on = 1'b1;
        clear_pump_log($realtime);
        rst_n = 1'b1;
        t0 = $realtime + HALF;
        #(900.0 * PERIOD);
        check_fast_refresh("after reset", t0);

        // READY AND START 20.0 US AFTER WAKE, FOUR WAKE PHASES
        phases[0] = 0.5;
        phases[1] = PERIOD / 4.0;
        phases[2] = HALF + 0.5;
        phases[3] = PERIOD - 0.5;
        set_crossing(256.3);
        for (int i = 0; i < 4; i++) begin
            wake_up(phases[i], wake_t, awake_edge);
            samples_before = sample_rises;
            dones_before = done_pulses;
            ovr_before = ovr;
            #(wake_t + 20000.0 - $realtime);
            start = 1'b1;
            accept_t = awake_edge + $ceil(($realtime - awake_edge) / PERIOD) * PERIOD + START_DELAY;
            #(PERIOD);
            start = 1'b0;
            #(accept_t + 1.0 - $realtime);
            check_time($sformatf("phase %0d ready", i), ready_rise_t, awake_edge + 46.0 * PERIOD);
            if (ready_rise_t - wake_t > 18750.0 + TOL)
                fail($sformatf("phase %0d: ready %0.3f ns after wake", i, ready_rise_t - wake_t));
            if (sample_rises != samples_before + 1)
                fail($sformatf("phase %0d: start at 20.0 us not accepted", i));
            finish_conversion(accept_t, $sformatf("phase %0d", i));
            if (i < 3) begin
                fall_asleep(restart_edge);
                #(20.0 * PERIOD);
            end
        end

        // CODES AT SEVERAL CROSSINGS, SOME 1 NS EITHER SIDE OF AN EDGE
        convert(-1.0, "code high before release");
        convert(0.4, "code 0.4");
        convert(1.5, "code 1.5");
        convert(77.7, "code 77.7");
        convert(333.25, "code 333.25");
        convert(609.5, "code 609.5");
        edges[0] = 2;   edges[1] = 3;   edges[2] = 100; edges[3] = 101;
        edges[4] = 255; edges[5] = 256; edges[6] = 511; edges[7] = 512;
        edges[8] = 609; edges[9] = 610;
        for (int i = 0; i < 10; i++) begin
            convert(edges[i] - 1.0 / HALF, $sformatf("code %0.0f - 1 ns", edges[i]));
            convert(edges[i] + 1.0 / HALF, $sformatf("code %0.0f + 1 ns", edges[i]));
        end

        // OVER-RANGE, THEN OVR CLEARED BY THE NEXT START
        convert(610.5, "over 610.5");
        convert(NEVER, "over never");
        convert(120.2, "after over");

        // GLITCHES SHORTER THAN HALF A PERIOD
        glitch_width = 150.0;
        glitch_at = 100.0 * HALF - 75.0;
        convert(200.5, "glitch on rising edge");
        glitch_at = 151.0 * HALF - 20.0;
        convert(200.5, "glitch on falling edge");
        glitch_at = 198.0 * HALF - 100.0;
        convert(199.5, "glitch before crossing");
        glitch_at = -1.0;

        // START IN SLEEP
        fall_asleep(restart_edge);
        samples_before = sample_rises;
        pulse_start(1);
        #(10.0 * PERIOD);
        pulse_start(12);
        #(10.0 * PERIOD);
        if (sample_rises != samples_before)
            fail("start accepted in sleep");

        // START BEFORE READY
        // READY is checked on the accepting edge, so a START sampled two edges before READY
        // rises is the last one ignored.
        wake_up(PERIOD / 3.0, wake_t, awake_edge);
        samples_before = sample_rises;
        #(awake_edge + 10.0 * PERIOD - HALF - $realtime);
        start = 1'b1;
        #(PERIOD);
        start = 1'b0;
        #(awake_edge + 44.0 * PERIOD - HALF - $realtime);
        start = 1'b1;
        #(PERIOD);
        start = 1'b0;
        #(4.0 * PERIOD);
        check_time("ready after wake", ready_rise_t, awake_edge + 46.0 * PERIOD);
        if (sample_rises != samples_before)
            fail("start accepted before ready");
        convert(300.7, "first after ready");

        // START SAMPLED ONE EDGE BEFORE READY RISES
        fall_asleep(restart_edge);
        #(20.0 * PERIOD);
        wake_up(2.0 * PERIOD / 3.0, wake_t, awake_edge);
        set_crossing(20.5);
        samples_before = sample_rises;
        dones_before = done_pulses;
        ovr_before = ovr;
        #(awake_edge + 45.0 * PERIOD - HALF - $realtime);
        start = 1'b1;
        #(PERIOD);
        start = 1'b0;
        finish_conversion(awake_edge + 47.0 * PERIOD, "start as ready rises");

        // START DURING A CONVERSION AND ONE CYCLE AFTER DONE
        set_crossing(180.6);
        begin_conversion(accept_t);
        #(accept_t + 3.25 * PERIOD - $realtime);
        pulse_start(1);
        #(accept_t + 59.25 * PERIOD - $realtime);
        pulse_start(3);
        @(posedge done);
        pulse_start(1);
        finish_conversion(accept_t, "start ignored");
        #(4.0 * PERIOD);
        if (sample_rises != samples_before + 1)
            fail("start during a conversion began another one");

        // START HELD HIGH
        set_crossing(444.4);
        wait (ready === 1'b1);
        @(negedge clk);
        samples_held = sample_rises;
        dones_held = done_pulses;
        start = 1'b1;
        @(posedge clk);
        accept_t = $realtime + START_DELAY;
        for (int i = 1; i <= 3; i++) begin
            @(posedge done);
            #1;
            if (code !== 10'(445 + LATENCY))
                fail($sformatf("held start conversion %0d: code %0d", i, code));
            @(posedge sample);
            check_time($sformatf("held start conversion %0d", i + 1), $realtime,
                       accept_t + i * 320.0 * PERIOD);
        end
        @(negedge clk);
        start = 1'b0;
        #(accept_t + 3.0 * 320.0 * PERIOD + 319.0 * PERIOD + 2.0 - $realtime);
        if (sample_rises != samples_held + 4 || done_pulses != dones_held + 4)
            fail($sformatf("held start: %0d conversions, %0d done pulses",
                           sample_rises - samples_held, done_pulses - dones_held));
        check_bit("ready after held start", ready, 1'b1);
        #(2.0 * PERIOD);
        if (sample_rises != samples_held + 4)
            fail("held start: conversion after start fell");

        // WAKE FALLING MID-CONVERSION, THEN FAST REFRESH AFTER SLEEP ENTRY
        convert(90.1, "before abandon");
        set_crossing(400.0);
        begin_conversion(accept_t);
        dones_held = done_pulses;
        #(accept_t + 99.75 * PERIOD - $realtime);
        fall_asleep(restart_edge);
        clear_pump_log(restart_edge);
        check_time("ramp reset at sleep", reset_rise_t, restart_edge - PERIOD);
        check_bit("ready at sleep", ready, 1'b0);
        #(900.0 * PERIOD);
        if (done_pulses != dones_held)
            fail("abandoned conversion gave done");
        if (code !== 10'(91 + LATENCY) || ovr !== 1'b0)
            fail($sformatf("abandoned conversion changed code %0d ovr %b", code, ovr));
        check_fast_refresh("after sleep entry", restart_edge + PERIOD);

        // WAKE FALLING WHILE SAMPLING
        wake_up(PERIOD / 5.0, wake_t, awake_edge);
        begin_conversion(accept_t);
        #(accept_t + 1.75 * PERIOD - $realtime);
        fall_asleep(restart_edge);
        check_time("sample fall at sleep", sample_fall_t, restart_edge - PERIOD);

        // AWAKE AGAIN
        wake_up(0.7 * PERIOD, wake_t, awake_edge);
        convert(50.5, "after abandon");

`ifdef RTL_INTERNALS
        // FORCED STATES RETURN TO READY
        // The netlist has none of these names, so the flow bench leaves this case out.
        // First the state that a split START edge left in the unsynchronized logic.
        wait (ready === 1'b1);
        @(negedge clk);
        force dut.busy = 1'b0;
        force dut.ready_q = 1'b0;
        force dut.sample_q = 1'b1;
        force dut.reset_q = 1'b1;
        #1;
        release dut.busy;
        release dut.ready_q;
        release dut.sample_q;
        release dut.reset_q;
        #(PERIOD);
        check_bit("ready after the split state", ready, 1'b1);
        check_bit("sample after the split state", sample, 1'b0);
        convert(60.5, "after the split state");

        // a cycle count past the conversion's end
        set_crossing(400.5);
        begin_conversion(accept_t);
        #(accept_t + 20.25 * PERIOD - $realtime);
        force dut.cycle = 9'd400;
        #1;
        release dut.cycle;
        #(2.0 * PERIOD);
        check_bit("ready after a cycle count past the end", ready, 1'b1);
        check_bit("reset after a cycle count past the end", reset, 1'b1);
        convert(70.5, "after a cycle count past the end");
`endif

        // START AT SIXTEEN PHASES OF CLK
        for (int i = 0; i < 16; i++)
            start_at_phase(i, 30.5 + 37.0 * i);

        // RST_N RELEASED AT SIX PHASES, 1 PS EITHER SIDE OF EACH EDGE AMONG THEM
        release_reset(PERIOD - 0.001, "reset release 1 ps before a rising edge");
        release_reset(0.001, "reset release 1 ps after a rising edge");
        release_reset(HALF - 0.001, "reset release 1 ps before a falling edge");
        release_reset(HALF + 0.001, "reset release 1 ps after a falling edge");
        release_reset(PERIOD / 4.0, "reset release a quarter period after a rising edge");
        release_reset(3.0 * PERIOD / 4.0, "reset release three quarters of a period after a rising edge");

        finished = 1'b1;
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(30.0e6);
        if (!finished) begin
            fail("watchdog");
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
