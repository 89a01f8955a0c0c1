`timescale 1ns/1ps

// Conversion sequencing, dual-edge trip capture and pump refresh for the KAHLA single-slope ADC.
module kahla_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       start,
    input  logic       comp,
    output logic [9:0] code,
    output logic       done,
    output logic       ovr,
    output logic       ready,
    output logic       sample,
    output logic       reset_n,
    output logic       awake,
    output logic       ph1,
    output logic       ph2
);

    // CONVERSION TIMING (clk cycles from the accepting edge)
    localparam int WARM_CYCLES = 46;     // synchronized wake to ready
    localparam int HOLD_CYCLE  = 8;
    localparam int RAMP_CYCLE  = 9;
    localparam int FIRST_CHECK = 10;     // first cycle whose samples all follow ramp release
    localparam int WINDOW_END  = 316;
    localparam int LAST_CYCLE  = 319;
    localparam logic [9:0] CODE_OVER = 10'd1023;

    logic       wake_meta, wake_sync, was_awake;
    logic       start_meta, start_sync;
    logic       sleep_entry;
    logic [5:0] warm;
    logic       ready_q, sample_q, reset_q;
    logic       busy;
    logic [8:0] cycle;

    logic       comp_rise_meta, comp_rise, comp_fall_last;
    logic       comp_fall_meta, comp_fall;
    logic       checking, trip_early, trip_late, trip;
    logic [9:0] trip_code;

    logic [7:0] divider;
    logic       fast;
    logic       phase_half, phase_gap;

    // WAKE SYNCHRONIZER
    // RST_N is released without a synchronizer. On the first edge after release only
    // wake_meta, start_meta, the comparator samplers, ph1 and bit 0 of the divider can
    // change, each on its own, so a release inside the recovery window splits no state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
            was_awake <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
            was_awake <= wake_sync;
        end
    end

    assign sleep_entry = was_awake && !wake_sync;

    // START SYNCHRONIZER
    // START reaches no flop but start_meta. Taken straight into the sequencer, an edge
    // inside the setup window split its flops and could leave the logic with neither a
    // conversion running nor READY high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
        end
    end

    // Gate the registered controls with the synchronized wake so that awake, reset_n,
    // sample and ready change on the same edge. Only one input of each gate moves on
    // any edge, so the outputs cannot glitch. Every output to the analog is low in reset,
    // so outputs that are still low before the logic runs leave the macro asleep.
    assign awake   = wake_sync;
    assign reset_n = !reset_q && wake_sync;
    assign sample = sample_q && wake_sync;
    assign ready  = ready_q && wake_sync;

    // COMPARATOR SAMPLERS
    // Two flops per clock edge; the rising-edge side also keeps the previous
    // falling-edge sample so that every adjacent pair of half-cycle samples is seen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_rise_meta <= 1'b0;
            comp_rise      <= 1'b0;
            comp_fall_last <= 1'b0;
        end else begin
            comp_rise_meta <= comp;
            comp_rise      <= comp_rise_meta;
            comp_fall_last <= comp_fall;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_fall_meta <= 1'b0;
            comp_fall      <= 1'b0;
        end else begin
            comp_fall_meta <= comp;
            comp_fall      <= comp_fall_meta;
        end
    end

    // TRIP DETECTION
    // At the rising edge that ends cycle c the synchronized samples are those taken
    // 5, 4 and 3 half-cycles earlier, at half-cycle indices 2c-21, 2c-20 and 2c-19
    // counted from the ramp release edge (index 0). The trip is the first index of two
    // consecutive high samples, and the code is that index.
    assign checking   = busy && !reset_q && (cycle >= 9'(FIRST_CHECK));
    assign trip_early = comp_fall_last && comp_rise && (cycle > 9'(FIRST_CHECK));
    assign trip_late  = comp_rise && comp_fall;
    assign trip       = checking && (trip_early || trip_late);
    assign trip_code  = {cycle, 1'b0} - 10'd20 - {9'd0, trip_early};

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            warm     <= '0;
            ready_q  <= 1'b0;
            busy     <= 1'b0;
            cycle    <= '0;
            sample_q <= 1'b0;
            reset_q  <= 1'b1;
            done     <= 1'b0;
            ovr      <= 1'b0;
            code     <= '0;
        end else if (!wake_sync) begin
            warm     <= '0;
            ready_q  <= 1'b0;
            busy     <= 1'b0;
            cycle    <= '0;
            sample_q <= 1'b0;
            reset_q  <= 1'b1;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;

            if (warm < 6'(WARM_CYCLES))
                warm <= warm + 6'd1;

            if (start_sync && ready_q) begin
                busy     <= 1'b1;
                cycle    <= '0;
                sample_q <= 1'b1;
                reset_q  <= 1'b1;
                ready_q  <= 1'b0;
                ovr      <= 1'b0;
            end else if (busy) begin
                if (cycle >= 9'(LAST_CYCLE))
                    busy <= 1'b0;
                else
                    cycle <= cycle + 9'd1;

                if (cycle == 9'(HOLD_CYCLE - 1))
                    sample_q <= 1'b0;
                if (cycle == 9'(RAMP_CYCLE - 1))
                    reset_q <= 1'b0;
                if (cycle == 9'(LAST_CYCLE - 1))
                    ready_q <= 1'b1;

                if (trip) begin
                    code    <= trip_code;
                    done    <= 1'b1;
                    reset_q <= 1'b1;
                end else if (!reset_q && cycle == 9'(WINDOW_END - 1)) begin
                    code    <= CODE_OVER;
                    ovr     <= 1'b1;
                    done    <= 1'b1;
                    reset_q <= 1'b1;
                end
            end else begin
                // Idle sets its whole state on every cycle, so any state that a fault
                // leaves behind returns to READY on the next edge.
                sample_q <= 1'b0;
                reset_q  <= 1'b1;
                ready_q  <= warm >= 6'(WARM_CYCLES - 1);
            end
        end
    end

    // PUMP REFRESH DIVIDER
    // Fast mode covers one full turn of the divider, which is 16 periods of 16 cycles.
    // A restart forces one cycle with both phases low so that a phase cut short
    // never meets the other one.
    assign phase_half = fast ? divider[3] : divider[7];
    assign phase_gap  = fast ? &divider[2:0] : &divider[6:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divider <= '0;
            fast    <= 1'b1;
            ph1     <= 1'b0;
            ph2     <= 1'b0;
        end else if (sleep_entry) begin
            divider <= '0;
            fast    <= 1'b1;
            ph1     <= 1'b0;
            ph2     <= 1'b0;
        end else begin
            divider <= divider + 8'd1;
            if (&divider)
                fast <= 1'b0;
            ph1 <= !phase_half && !phase_gap;
            ph2 <= phase_half && !phase_gap;
        end
    end

endmodule
