`timescale 1ps / 1fs

// real-number model of kisbal: the sequencer as drawn, the analog cells as fitted equations
module kisbal_model #(
    parameter string  FIT     = "kisbal_fit.txt",
    parameter real    STEP_PS = 2.0,
    parameter integer SEED    = 1,
    parameter bit     NOISE   = 1'b1
) (
    input  real  rf_in,
    input  logic iref,
    input  logic clk,
    input  logic en,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output real  outp,
    output real  outn,
    output logic ready,
    input  logic vdd,
    input  logic vss
);

    localparam int  CODES = 8;
    localparam real PI    = 3.14159265358979;

    // fitted parameters per trim code
    //   gain_p, gain_n    low-frequency gain of each output from RF_IN (V/V, signed)
    //   pole_p, pole_n    first-order pole of each output (Hz)
    //   a3                third-order term of the differential output (1/V^2)
    //   noise             input-referred noise density at RF_IN (V/sqrt(Hz))
    //   rest_p, rest_n    output levels in power-down (V)
    //   active_p, active_n  output levels enabled, no signal (V)
    //   tau               time constant of the bias after PD falls (s)
    real gain_p   [CODES];
    real gain_n   [CODES];
    real pole_p   [CODES];
    real pole_n   [CODES];
    real a3       [CODES];
    real noise    [CODES];
    real rest_p   [CODES];
    real rest_n   [CODES];
    real active_p [CODES];
    real active_n [CODES];
    real tau      [CODES];
    bit  fitted   [CODES];
    bit  [10:0] given [CODES];

    // sequencer
    logic pd;
    logic pd_b;
    logic pre;
    logic sequencer_ready;

    kisbal_seq sequencer (
        .clk   (clk),
        .en    (en),
        .pd    (pd),
        .pd_b  (pd_b),
        .pre   (pre),
        .ready (sequencer_ready)
    );

    assign ready = (vdd === 1'b1 && vss === 1'b0) ? sequencer_ready : 1'b0;

    // fit file: one "code name value" per line, # for comments
    integer file;
    integer count;
    integer line_code;
    string  line;
    string  name;
    real    value;

    initial begin
        foreach (given[index])
            given[index] = '0;
        file = $fopen(FIT, "r");
        if (file == 0)
            $fatal(1, "kisbal_model: cannot open fit file %s", FIT);
        while ($fgets(line, file) != 0) begin
            if (line.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%d %s %f", line_code, name, value);
            if (count != 3 || line_code < 0 || line_code >= CODES)
                $fatal(1, "kisbal_model: %s: unreadable line %s", FIT, line);
            if (name == "gain_p")        begin gain_p[line_code]   = value; given[line_code][0]  = 1'b1; end
            else if (name == "gain_n")   begin gain_n[line_code]   = value; given[line_code][1]  = 1'b1; end
            else if (name == "pole_p")   begin pole_p[line_code]   = value; given[line_code][2]  = 1'b1; end
            else if (name == "pole_n")   begin pole_n[line_code]   = value; given[line_code][3]  = 1'b1; end
            else if (name == "a3")       begin a3[line_code]       = value; given[line_code][4]  = 1'b1; end
            else if (name == "noise")    begin noise[line_code]    = value; given[line_code][5]  = 1'b1; end
            else if (name == "rest_p")   begin rest_p[line_code]   = value; given[line_code][6]  = 1'b1; end
            else if (name == "rest_n")   begin rest_n[line_code]   = value; given[line_code][7]  = 1'b1; end
            else if (name == "active_p") begin active_p[line_code] = value; given[line_code][8]  = 1'b1; end
            else if (name == "active_n") begin active_n[line_code] = value; given[line_code][9]  = 1'b1; end
            else if (name == "tau")      begin tau[line_code]      = value; given[line_code][10] = 1'b1; end
            else $fatal(1, "kisbal_model: %s: unknown parameter %s", FIT, name);
        end
        $fclose(file);

        // a code counts as fitted only with all eleven parameters
        foreach (fitted[index])
            fitted[index] = &given[index];
    end

    // analog cells, one step at a time
    real    step;
    real    envelope;
    real    filtered_p;
    real    filtered_n;
    real    last_x;
    integer seed;
    logic [2:0] code;
    real    x;
    real    midpoint;
    real    cubic;

    initial begin
        step       = STEP_PS * 1e-12;
        envelope   = 0.0;
        filtered_p = 0.0;
        filtered_n = 0.0;
        last_x     = 0.0;
        seed       = SEED;
        outp       = 0.0;
        outn       = 0.0;
    end

    always #(STEP_PS) begin
        code = {trim2, trim1, trim0};
        if (vdd !== 1'b1 || vss !== 1'b0) begin
            envelope   = 0.0;
            filtered_p = 0.0;
            filtered_n = 0.0;
            outp       = 0.0;
            outn       = 0.0;
        end else if ($isunknown(code) || !fitted[code]) begin
            $fatal(1, "kisbal_model: trim code %b has no fit in %s", {trim2, trim1, trim0}, FIT);
        end else if (pd !== 1'b0 || iref !== 1'b1) begin
            envelope   = 0.0;
            filtered_p = 0.0;
            filtered_n = 0.0;
            outp       = rest_p[code];
            outn       = rest_n[code];
        end else begin
            // white noise over the model's bandwidth of 1/(2 step)
            x = rf_in;
            if (NOISE)
                x += noise[code] * $sqrt(1.0 / (2.0 * step)) * $dist_normal(seed, 0, 1000000) / 1.0e6;

            // bias: envelope' = (1 - envelope) / tau
            envelope += (1.0 - envelope) * (1.0 - $exp(-step / tau[code]));

            // each output: y' = 2 pi pole (x - y), with x taken at the middle of the step
            midpoint    = (x + last_x) / 2.0;
            filtered_p += (1.0 - $exp(-2.0 * PI * pole_p[code] * step)) * (midpoint - filtered_p);
            filtered_n += (1.0 - $exp(-2.0 * PI * pole_n[code] * step)) * (midpoint - filtered_n);
            last_x      = x;

            // outp - outn = a1 x + a3 x^3, with a1 = gain_p - gain_n at low frequency
            cubic = a3[code] * x * x * x;
            outp  = rest_p[code] + envelope * (active_p[code] - rest_p[code]
                                               + gain_p[code] * filtered_p + cubic / 2.0);
            outn  = rest_n[code] + envelope * (active_n[code] - rest_n[code]
                                               + gain_n[code] * filtered_n - cubic / 2.0);
        end
    end

endmodule
