`timescale 1ns/1fs

module kahla_ctrl_reset_tb;

    localparam real PERIOD = 390.625;
    localparam real HALF   = PERIOD / 2.0;

    // DUT
    // Inputs start unknown and the clock runs before reset, so that every flop holds X
    // until the asynchronous reset clears it.
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       wake = 1'bx;
    logic       start = 1'bx;
    logic       comp = 1'bx;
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

    // COMPARATOR STAND-IN
    initial forever begin
        @(negedge reset);
        fork : ramp_run
            begin
                #(30000.0);
                comp = 1'b1;
            end
            begin
                @(posedge reset);
                disable ramp_run;
            end
        join
        comp = 1'b0;
    end

    // UNKNOWN WATCH
    bit [8:0] unknown_seen = '0;
    bit       watching = 1'b0;

    task automatic look();
        if (^code   === 1'bx) unknown_seen[0] = 1'b1;
        if (^done   === 1'bx) unknown_seen[1] = 1'b1;
        if (^ovr    === 1'bx) unknown_seen[2] = 1'b1;
        if (^ready  === 1'bx) unknown_seen[3] = 1'b1;
        if (^sample === 1'bx) unknown_seen[4] = 1'b1;
        if (^reset  === 1'bx) unknown_seen[5] = 1'b1;
        if (^sleep  === 1'bx) unknown_seen[6] = 1'b1;
        if (^ph1    === 1'bx) unknown_seen[7] = 1'b1;
        if (^ph2    === 1'bx) unknown_seen[8] = 1'b1;
    endtask

    always @(code or done or ovr or ready or sample or reset or sleep or ph1 or ph2)
        if (watching)
            look();

    always @(clk)
        if (watching) begin
            #1;
            look();
        end

    // SEQUENCE
    initial begin
        #(5.0 * PERIOD + 100.0);
        rst_n = 1'b0;
        wake = 1'b0;
        start = 1'b0;
        comp = 1'b0;
        #1;
        watching = 1'b1;
        look();

        // wake, one conversion
        #(3.0 * PERIOD);
        rst_n = 1'b1;
        wake = 1'b1;
        @(posedge ready);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(posedge done);

        // reset between clock edges in a second conversion
        @(posedge ready);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        #(100.0 * PERIOD + 50.0);
        rst_n = 1'b0;
        #(2.0 * PERIOD);
        rst_n = 1'b1;

        // awake, then sleep through a refresh restart
        #(80.0 * PERIOD);
        wake = 1'b0;
        #(400.0 * PERIOD);

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    initial begin
        #(5.0e6);
        $fatal(1, "reset test did not reach its end");
    end

endmodule
