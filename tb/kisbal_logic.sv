`timescale 1ps / 1fs

`ifndef KISBAL_FIT
`define KISBAL_FIT "model/kisbal_fit_tt.txt"
`endif

module kisbal_logic;

    // rising CLK edges after EN rises, as the sequencer RTL counts them: edges
    // 1 and 2 fill the synchroniser, edge 3 is the first gated edge (awake and
    // precharge set), precharge clears when count reads 3 at edge 7, and
    // settled sets when count reads 15 at edge 19
    localparam int PD_EDGE      = 3;
    localparam int PRE_END_EDGE = 7;
    localparam int READY_EDGE   = 19;

    localparam real HALF_PERIOD       = 15625.0;
    localparam real SAMPLE_DELAY      = 1000.0;
    localparam real STEP_PS           = 2.0;
    localparam real PI                = 3.14159265358979;
    localparam real TONE_HZ           = 1.0e9;
    localparam real TONE_V            = 1.0e-3;
    localparam int  PERIOD_STEPS      = 500;
    localparam real GAIN_TOLERANCE_DB = 1.0;
    localparam real WATCHDOG          = 20.0e6;
    localparam int  SEED              = 7;
    localparam int  CODE              = 0;

    logic clk      = 1'b0;
    logic clock_on = 1'b1;
    logic en       = 1'b0;
    logic vdd      = 1'b0;
    real  rf_in    = 0.0;
    real  outp;
    real  outn;
    wire  ready;

    kisbal_model #(.FIT(`KISBAL_FIT), .STEP_PS(STEP_PS), .SEED(SEED), .NOISE(1'b1)) dut (
        .rf_in (rf_in),
        .iref  (1'b1),
        .clk   (clk),
        .en    (en),
        .trim2 (1'b0),
        .trim1 (1'b0),
        .trim0 (1'b0),
        .outp  (outp),
        .outn  (outn),
        .ready (ready),
        .vdd   (vdd),
        .vss   (1'b0)
    );

    always #(HALF_PERIOD)
        if (clock_on)
            clk = ~clk;

    // failures
    int    failures = 0;
    string scenario = "start";

    // a failure line carries no '=' and no line break, so it never reads as a figure
    function automatic void fail(string where, string message);
        string raw;
        string text;
        raw  = {where, ": ", message};
        text = "";
        for (int index = 0; index < raw.len(); index++)
            if (raw[index] == "=" || raw[index] == "\n")
                text = {text, " "};
            else
                text = {text, raw.substr(index, index)};
        failures++;
        $display("fail %s at %0.3f ns", text, $realtime / 1000.0);
    endfunction

    // fit at the bench's trim code
    real gain_p;
    real gain_n;
    real pole_p;
    real pole_n;
    real q_p;
    real q_n;
    real lead_p;
    real lead_n;
    real rest_p;
    real rest_n;
    real fitted_gain;
    bit  fit_read = 1'b0;

    task automatic read_fit();
        integer     file;
        integer     fields;
        integer     code;
        string      line;
        string      name;
        real        value;
        bit [9:0]   given = '0;

        file = $fopen(`KISBAL_FIT, "r");
        if (file == 0) begin
            fail("fit", {"cannot open ", `KISBAL_FIT});
            return;
        end
        while ($fgets(line, file) != 0) begin
            if (line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%d %s %f", code, name, value);
            if (fields != 3) begin
                fail("fit", {"unreadable line ", line});
                continue;
            end
            if (code != CODE)
                continue;
            if (name == "gain_p")      begin gain_p = value; given[0] = 1'b1; end
            else if (name == "gain_n") begin gain_n = value; given[1] = 1'b1; end
            else if (name == "pole_p") begin pole_p = value; given[2] = 1'b1; end
            else if (name == "pole_n") begin pole_n = value; given[3] = 1'b1; end
            else if (name == "q_p")    begin q_p = value; given[4] = 1'b1; end
            else if (name == "q_n")    begin q_n = value; given[5] = 1'b1; end
            else if (name == "lead_p") begin lead_p = value; given[6] = 1'b1; end
            else if (name == "lead_n") begin lead_n = value; given[7] = 1'b1; end
            else if (name == "rest_p") begin rest_p = value; given[8] = 1'b1; end
            else if (name == "rest_n") begin rest_n = value; given[9] = 1'b1; end
        end
        $fclose(file);
        if (given != '1) begin
            fail("fit", $sformatf("code %0d lacks a gain, pole pair, zero or rest level", CODE));
            return;
        end
        fitted_gain = complex_gain(TONE_HZ);
        fit_read    = 1'b1;
        $display("info fit: gain at 1 GHz %.3f dB, rest levels %.3e V and %.3e V",
                 20.0 * $log10(fitted_gain), rest_p, rest_n);
    endtask

    // gain (1 + j 2 pi f lead) / (1 - r^2 + j r / q) of one output, with r = f / pole, as real and imaginary parts
    function automatic real output_real(real gain, real pole, real q, real lead, real frequency);
        real ratio;
        ratio = frequency / pole;
        return gain * ((1.0 - ratio ** 2) + 2.0 * PI * frequency * lead * ratio / q)
               / ((1.0 - ratio ** 2) ** 2 + (ratio / q) ** 2);
    endfunction

    function automatic real output_imaginary(real gain, real pole, real q, real lead, real frequency);
        real ratio;
        ratio = frequency / pole;
        return gain * (2.0 * PI * frequency * lead * (1.0 - ratio ** 2) - ratio / q)
               / ((1.0 - ratio ** 2) ** 2 + (ratio / q) ** 2);
    endfunction

    // |outp - outn| against RF_IN
    function automatic real complex_gain(real frequency);
        real real_p;
        real imaginary_p;
        real real_n;
        real imaginary_n;
        real_p      = output_real(gain_p, pole_p, q_p, lead_p, frequency);
        imaginary_p = output_imaginary(gain_p, pole_p, q_p, lead_p, frequency);
        real_n      = output_real(gain_n, pole_n, q_n, lead_n, frequency);
        imaginary_n = output_imaginary(gain_n, pole_n, q_n, lead_n, frequency);
        return $sqrt((real_p - real_n) ** 2 + (imaginary_p - imaginary_n) ** 2);
    endfunction

    // digital outputs against expected levels, each signal reported once per call
    function automatic string signal_name(int index);
        case (index)
            0: return "PD";
            1: return "PD_B";
            2: return "PRE";
            default: return "READY";
        endcase
    endfunction

    task automatic compare(input string where, input string place, input bit expect_pd,
                           input bit expect_pre, input bit expect_ready, inout bit [3:0] reported);
        logic [3:0] seen;
        logic [3:0] expected;
        seen     = {ready, dut.pre, dut.pd_b, dut.pd};
        expected = {expect_ready, expect_pre, !expect_pd, expect_pd};
        for (int index = 0; index < 4; index++)
            if (seen[index] !== expected[index] && !reported[index]) begin
                reported[index] = 1'b1;
                fail(where, $sformatf("%s is %b %s, expected %b", signal_name(index), seen[index], place,
                                      expected[index]));
            end
    endtask

    task automatic expect_edge(input string where, input int edge_number, inout bit [3:0] reported);
        string place;
        if (edge_number == 0)
            place = "before the first clock edge";
        else
            place = $sformatf("after clock edge %0d", edge_number);
        compare(where, place, edge_number < PD_EDGE, edge_number >= PD_EDGE && edge_number < PRE_END_EDGE,
                edge_number >= READY_EDGE, reported);
    endtask

    // a wake-up from the EN rise just made, sampled 1 ns after every clock edge
    task automatic follow(input string where, input int last_edge);
        bit [3:0] reported = '0;
        #1;
        expect_edge(where, 0, reported);
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(posedge clk);
            #(SAMPLE_DELAY);
            expect_edge(where, edge_number, reported);
            @(negedge clk);
            #(SAMPLE_DELAY);
            expect_edge(where, edge_number, reported);
        end
    endtask

    task automatic watch(input string where, input int edges);
        bit [3:0] reported = '0;
        repeat (edges) begin
            @(posedge clk);
            #(SAMPLE_DELAY);
            compare(where, "with EN low", 1'b1, 1'b0, 1'b0, reported);
            @(negedge clk);
            #(SAMPLE_DELAY);
            compare(where, "with EN low", 1'b1, 1'b0, 1'b0, reported);
        end
    endtask

    task automatic hold(input string where, input string place, input real duration, input bit expect_pd,
                        input bit expect_pre, input bit expect_ready);
        bit [3:0] reported = '0;
        repeat (int'(duration / 1000.0)) begin
            #1000;
            compare(where, place, expect_pd, expect_pre, expect_ready, reported);
        end
    endtask

    function automatic void check_rest(string where, string place);
        if (outp != rest_p || outn != rest_n)
            fail(where, $sformatf("outputs are %.6e V and %.6e V %s, rest levels %.6e V and %.6e V",
                                  outp, outn, place, rest_p, rest_n));
    endfunction

    // reset must reach the outputs in the same time step, and the model's
    // outputs within two of its steps
    task automatic drop_enable(input string where);
        bit [3:0] reported = '0;
        en = 1'b0;
        #1;
        compare(where, "as EN falls", 1'b1, 1'b0, 1'b0, reported);
        #4;
        check_rest(where, "after EN fell");
    endtask

    task automatic raise_enable(input real delay);
        @(posedge clk);
        #(delay);
        en = 1'b1;
    endtask

    // tone, rest monitor and gain windows, half a model step off its own steps
    real  sum_x_cos;
    real  sum_x_sin;
    real  sum_y_cos;
    real  sum_y_sin;
    int   window_left = 0;
    event window_done;
    int   rest_checks = 0;
    string rest_reported = "";
    logic pd_before = 1'b1;
    logic vdd_before = 1'b0;

    initial begin : stimulus
        real phase;
        real difference;
        #1;
        forever begin
            phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-12;
            rf_in = TONE_V * $sin(phase);

            if (window_left > 0) begin
                difference = outp - outn;
                sum_x_cos += rf_in * $cos(phase);
                sum_x_sin += rf_in * $sin(phase);
                sum_y_cos += difference * $cos(phase);
                sum_y_sin += difference * $sin(phase);
                window_left--;
                if (window_left == 0)
                    -> window_done;
            end

            // the model took its last step powered and with PD high only if both
            // hold at the samples on either side of it
            if (fit_read && vdd_before === 1'b1 && vdd === 1'b1 && pd_before !== 1'b0 && dut.pd !== 1'b0) begin
                rest_checks++;
                if ((outp != rest_p || outn != rest_n) && rest_reported != scenario) begin
                    rest_reported = scenario;
                    fail(scenario, $sformatf("outputs are %.6e V and %.6e V with PD high, rest levels %.6e V and %.6e V",
                                             outp, outn, rest_p, rest_n));
                end
            end
            if (dut.pd === 1'b0)
                rest_reported = "";
            pd_before  = dut.pd;
            vdd_before = vdd;

            #(STEP_PS);
        end
    end

    task automatic measure_gain(input string where, input int periods);
        real input_amplitude;
        real output_amplitude;
        real measured;
        real error_db;
        sum_x_cos   = 0.0;
        sum_x_sin   = 0.0;
        sum_y_cos   = 0.0;
        sum_y_sin   = 0.0;
        window_left = periods * PERIOD_STEPS;
        @(window_done);
        input_amplitude  = $sqrt(sum_x_cos ** 2 + sum_x_sin ** 2);
        output_amplitude = $sqrt(sum_y_cos ** 2 + sum_y_sin ** 2);
        if (!fit_read) begin
            fail(where, "no fitted gain to compare with");
            return;
        end
        measured = output_amplitude / input_amplitude;
        error_db = 20.0 * $log10(measured / fitted_gain);
        $display("info %s: gain at 1 GHz %.3f dB over %0d periods, fitted %.3f dB", where,
                 20.0 * $log10(measured), periods, 20.0 * $log10(fitted_gain));
        if (!(error_db <= GAIN_TOLERANCE_DB && error_db >= -GAIN_TOLERANCE_DB))
            fail(where, $sformatf("gain at 1 GHz %.3f dB, fitted %.3f dB", 20.0 * $log10(measured),
                                  20.0 * $log10(fitted_gain)));
    endtask

    // READY may rise only at its own edge after the last EN rise
    int edges_since_enable = 0;

    always @(posedge en)
        edges_since_enable = 0;

    always @(posedge clk)
        if (en === 1'b1)
            edges_since_enable++;

    always @(ready)
        if (ready === 1'b1) begin
            #(SAMPLE_DELAY);
            if (en !== 1'b1)
                fail("READY monitor", "READY rose with EN low");
            else if (edges_since_enable != READY_EDGE)
                fail("READY monitor", $sformatf("READY rose at clock edge %0d after EN rose, expected %0d",
                                                edges_since_enable, READY_EDGE));
        end

    initial begin
        #(WATCHDOG);
        fail("watchdog", "the scenarios did not finish");
        $display("failures = %0d", failures);
        $finish(0);
    end

    // scenarios
    initial begin : scenarios
        real      started;
        bit [3:0] reported;
        started = 0.0;
        read_fit();

        // supply ramp: the flops leave the ramp in any state, so every register
        // is held unknown while vdd is low and released without an EN edge
        scenario = "supply ramp";
        force dut.sequencer.enable_meta = 1'bx;
        force dut.sequencer.enable_sync = 1'bx;
        force dut.sequencer.awake       = 1'bx;
        force dut.sequencer.precharge   = 1'bx;
        force dut.sequencer.settled     = 1'bx;
        force dut.sequencer.count       = 4'bxxxx;
        repeat (4) @(posedge clk);
        #(HALF_PERIOD / 2.0);
        vdd = 1'b1;
        release dut.sequencer.enable_meta;
        release dut.sequencer.enable_sync;
        release dut.sequencer.awake;
        release dut.sequencer.precharge;
        release dut.sequencer.settled;
        release dut.sequencer.count;
        started = $realtime;
        fork
            begin
                wait (!$isunknown({dut.sequencer.awake, dut.sequencer.precharge, dut.sequencer.settled,
                                   dut.sequencer.count}));
                $display("info supply ramp: registers known %.3f ns after vdd rose",
                         ($realtime - started) / 1000.0);
            end
        join_none
        reported = '0;
        #1;
        compare(scenario, "as vdd rises", 1'b1, 1'b0, 1'b0, reported);
        check_rest(scenario, "as vdd rises");
        watch(scenario, 4);
        scenario = "supply ramp wake-up";
        raise_enable(SAMPLE_DELAY);
        follow(scenario, READY_EDGE + 2);
        drop_enable(scenario);
        watch(scenario, 2);

        // wake-up counts, resting outputs and gain from READY on
        scenario = "wake-up";
        raise_enable(SAMPLE_DELAY);
        fork
            follow(scenario, READY_EDGE + 3);
            begin
                repeat (READY_EDGE) @(posedge clk);
                #(SAMPLE_DELAY);
                measure_gain(scenario, 80);
            end
        join

        // CLK stopped low after READY, then EN falls with CLK still stopped
        scenario = "clock stop";
        @(negedge clk);
        clock_on = 1'b0;
        fork
            hold(scenario, "with CLK stopped", 250000.0, 1'b0, 1'b0, 1'b1);
            measure_gain(scenario, 200);
        join
        drop_enable(scenario);
        hold(scenario, "with CLK stopped and EN low", 60000.0, 1'b1, 1'b0, 1'b0);
        clock_on = 1'b1;
        watch(scenario, 2);

        // EN falls in each state, and every next wake-up is checked up to its own fall
        scenario = "EN falls during synchronisation";
        raise_enable(20000.0);
        follow(scenario, 1);
        drop_enable(scenario);
        watch(scenario, 2);

        scenario = "EN falls during precharge";
        raise_enable(2.0 * HALF_PERIOD - SAMPLE_DELAY);
        follow(scenario, 5);
        drop_enable(scenario);
        watch(scenario, 2);

        scenario = "EN falls during settling";
        raise_enable(SAMPLE_DELAY);
        follow(scenario, 12);
        drop_enable(scenario);
        watch(scenario, 2);

        scenario = "EN falls after READY";
        raise_enable(10000.0);
        follow(scenario, READY_EDGE + 2);
        drop_enable(scenario);
        watch(scenario, 2);

        // EN low for 20 ns across a rising CLK edge while READY is high: a full wake-up must follow
        scenario = "EN low glitch";
        raise_enable(SAMPLE_DELAY);
        follow(scenario, READY_EDGE + 1);
        @(posedge clk);
        #(2.0 * HALF_PERIOD - 10000.0);
        drop_enable(scenario);
        #(20000.0 - 5.0);
        en = 1'b1;
        scenario = "wake-up after EN low glitch";
        follow(scenario, READY_EDGE + 2);

        // EN high for 20 ns across a rising CLK edge, then for 5 ns between edges: nothing may follow
        scenario = "EN high glitch";
        @(posedge clk);
        #(SAMPLE_DELAY);
        drop_enable(scenario);
        watch(scenario, 2);
        @(posedge clk);
        #(2.0 * HALF_PERIOD - 10000.0);
        en = 1'b1;
        #20000.0;
        en = 1'b0;
        @(negedge clk);
        #(5000.0);
        en = 1'b1;
        #5000.0;
        en = 1'b0;
        watch(scenario, READY_EDGE + 2);

        if (rest_checks == 0)
            fail("rest monitor", "no model step was checked with PD high");
        $display("info rest monitor: %0d model steps checked with PD high", rest_checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
