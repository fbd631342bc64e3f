`timescale 1ps / 1fs

// two tones of equal available power into the model, written out over one beat
module kisbal_model_twotone;

    localparam real STEP_PS   = 2.0;
    localparam real CLOCK_PS  = 31250.0;
    localparam real SOURCE    = 50.0;
    localparam real PI        = 3.14159265358979;

    real    freq1;
    real    freq2;
    real    level;
    real    input_gain;
    real    enable_at;
    real    window_start;
    real    window_stop;
    integer code;
    string  fit;
    string  data;

    real  rf_in;
    real  outp;
    real  outn;
    real  source;
    logic clk;
    logic en;
    logic ready;
    logic [2:0] trim;

    kisbal_model #(.FIT("kisbal_fit.txt"), .STEP_PS(STEP_PS), .NOISE(1'b0)) dut (
        .rf_in (rf_in),
        .iref  (1'b1),
        .clk   (clk),
        .en    (en),
        .trim2 (trim[2]),
        .trim1 (trim[1]),
        .trim0 (trim[0]),
        .outp  (outp),
        .outn  (outn),
        .ready (ready),
        .vdd   (1'b1),
        .vss   (1'b0)
    );

    // settings
    initial begin
        if (!$value$plusargs("freq1=%f", freq1) || !$value$plusargs("freq2=%f", freq2)
            || !$value$plusargs("level=%f", level) || !$value$plusargs("input_gain=%f", input_gain)
            || !$value$plusargs("code=%d", code) || !$value$plusargs("window_start=%f", window_start)
            || !$value$plusargs("data=%s", data))
            $fatal(1, "kisbal_model_twotone: needs +freq1 +freq2 +level +input_gain +code +window_start +data");
        window_stop = window_start + 1.0 / (freq2 - freq1);
        trim        = code[2:0];
    end

    // 32 MHz clock, en after two cycles
    initial begin
        clk = 1'b0;
        forever #(CLOCK_PS / 2.0) clk = ~clk;
    end

    initial begin
        en = 1'b0;
        #(2.0 * CLOCK_PS + 1000.0) en = 1'b1;
    end

    // source and rf_in, half a model step off the model's own steps
    initial begin : drive
        integer file;
        real    amplitude;
        real    time_s;

        rf_in = 0.0;
        #1;
        file = $fopen(data, "w");
        if (file == 0)
            $fatal(1, "kisbal_model_twotone: cannot write %s", data);
        $fwrite(file, "time src rfin outd\n");

        // emf of a 50 ohm source with this available power per tone
        amplitude = 2.0 * $sqrt(2.0 * SOURCE * 1.0e-3 * 10.0 ** (level / 10.0));
        forever begin
            time_s = $realtime * 1.0e-12;
            source = amplitude * ($sin(2.0 * PI * freq1 * time_s) + $sin(2.0 * PI * freq2 * time_s));
            rf_in  = input_gain * source;
            if (time_s >= window_start - 10.0 * STEP_PS * 1.0e-12)
                $fwrite(file, "%.9e %.9e %.9e %.9e\n", time_s, source, rf_in, outp - outn);
            if (time_s > window_stop) begin
                if (ready !== 1'b1)
                    $fatal(1, "kisbal_model_twotone: READY is low in the window");
                $fclose(file);
                $finish;
            end
            #(STEP_PS);
        end
    end

endmodule
