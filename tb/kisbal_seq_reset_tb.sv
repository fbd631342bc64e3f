`timescale 1ns / 1ps

module kisbal_seq_reset_tb;

    localparam real HALF_PERIOD = 15.625;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic run_clock = 1'b0;
    wire  pd;
    wire  pd_b;
    wire  pre;
    wire  ready;

    logic [3:0] unknown_seen = 4'b0000;

    kisbal_seq dut (
        .clk   (clk),
        .en    (en),
        .pd    (pd),
        .pd_b  (pd_b),
        .pre   (pre),
        .ready (ready)
    );

    always #(HALF_PERIOD)
        if (run_clock)
            clk = ~clk;

    // every output is sampled away from the clock edges, because within one
    // time step the gates settle one after another
    task automatic sample(input string phase);
        $display("sample %s %0.3f pd=%b pd_b=%b pre=%b ready=%b", phase, $realtime, pd, pd_b, pre, ready);
        unknown_seen = unknown_seen | {$isunknown(pd), $isunknown(pd_b), $isunknown(pre), $isunknown(ready)};
    endtask

    initial begin
        // clock stopped low
        repeat (4) begin
            #(2 * HALF_PERIOD);
            sample("stopped");
        end

        // clock running
        #(HALF_PERIOD / 2);
        run_clock = 1'b1;
        repeat (16) begin
            #(HALF_PERIOD);
            sample("running");
        end

        // clock stopped again, once low and once high
        run_clock = 1'b0;
        #(4 * HALF_PERIOD);
        sample("stopped");
        clk = ~clk;
        #(4 * HALF_PERIOD);
        sample("stopped");

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish(0);
    end

endmodule
