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
    //   pole_p, pole_n    natural frequency of the pole pair of each output (Hz)
    //   q_p, q_n          quality factor of that pole pair
    //   lead_p, lead_n    time constant of the zero of each output (s), negative for one in the right half-plane
    //   a3                third-order term of the differential output (1/V^2)
    //   noise             input-referred noise density at RF_IN (V/sqrt(Hz))
    //   rest_p, rest_n    output levels in power-down (V)
    //   active_p, active_n  output levels enabled, no signal (V)
    //   tau               time constant of the bias after PD falls (s)
    real gain_p   [CODES];
    real gain_n   [CODES];
    real pole_p   [CODES];
    real pole_n   [CODES];
    real q_p      [CODES];
    real q_n      [CODES];
    real lead_p   [CODES];
    real lead_n   [CODES];
    real a3       [CODES];
    real noise    [CODES];
    real rest_p   [CODES];
    real rest_n   [CODES];
    real active_p [CODES];
    real active_n [CODES];
    real tau      [CODES];
    bit  fitted   [CODES];
    bit  [14:0] given [CODES];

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

    // one model step of each pole pair, for u = y - x with x held over the step:
    // u <- a u + b y', y' <- c u + d y'
    real pair_a_p [CODES];
    real pair_b_p [CODES];
    real pair_c_p [CODES];
    real pair_d_p [CODES];
    real pair_a_n [CODES];
    real pair_b_n [CODES];
    real pair_c_n [CODES];
    real pair_d_n [CODES];

    // exact solution of u'' = -w^2 u - (w / q) u' over one step, with w = 2 pi pole
    task automatic pair_step(input real pole, input real q, input real step,
                             output real a, output real b, output real c, output real d);
        real w;
        real sigma;
        real square;
        real cosine;
        real sine;
        real decay;
        w      = 2.0 * PI * pole;
        sigma  = -w / (2.0 * q);
        square = w * w - sigma * sigma;
        if (square > 0.0) begin
            cosine = $cos($sqrt(square) * step);
            sine   = $sin($sqrt(square) * step) / $sqrt(square);
        end else if (square < 0.0) begin
            cosine = $cosh($sqrt(-square) * step);
            sine   = $sinh($sqrt(-square) * step) / $sqrt(-square);
        end else begin
            cosine = 1.0;
            sine   = step;
        end
        decay = $exp(sigma * step);
        a     = decay * (cosine - sigma * sine);
        b     = decay * sine;
        c     = -decay * sine * w * w;
        d     = decay * (cosine + sigma * sine);
    endtask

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
            else if (name == "q_p")      begin q_p[line_code]      = value; given[line_code][4]  = 1'b1; end
            else if (name == "q_n")      begin q_n[line_code]      = value; given[line_code][5]  = 1'b1; end
            else if (name == "lead_p")   begin lead_p[line_code]   = value; given[line_code][6]  = 1'b1; end
            else if (name == "lead_n")   begin lead_n[line_code]   = value; given[line_code][7]  = 1'b1; end
            else if (name == "a3")       begin a3[line_code]       = value; given[line_code][8]  = 1'b1; end
            else if (name == "noise")    begin noise[line_code]    = value; given[line_code][9]  = 1'b1; end
            else if (name == "rest_p")   begin rest_p[line_code]   = value; given[line_code][10] = 1'b1; end
            else if (name == "rest_n")   begin rest_n[line_code]   = value; given[line_code][11] = 1'b1; end
            else if (name == "active_p") begin active_p[line_code] = value; given[line_code][12] = 1'b1; end
            else if (name == "active_n") begin active_n[line_code] = value; given[line_code][13] = 1'b1; end
            else if (name == "tau")      begin tau[line_code]      = value; given[line_code][14] = 1'b1; end
            else $fatal(1, "kisbal_model: %s: unknown parameter %s", FIT, name);
        end
        $fclose(file);

        // a code counts as fitted only with all fifteen parameters, and its pole pairs must be stable
        foreach (fitted[index]) begin
            fitted[index] = &given[index];
            if (fitted[index]) begin
                if (!(pole_p[index] > 0.0 && q_p[index] > 0.0 && pole_n[index] > 0.0 && q_n[index] > 0.0))
                    $fatal(1, "kisbal_model: %s: code %0d has pole pairs at %g Hz, q %g and %g Hz, q %g", FIT,
                           index, pole_p[index], q_p[index], pole_n[index], q_n[index]);
                pair_step(pole_p[index], q_p[index], STEP_PS * 1e-12, pair_a_p[index], pair_b_p[index],
                          pair_c_p[index], pair_d_p[index]);
                pair_step(pole_n[index], q_n[index], STEP_PS * 1e-12, pair_a_n[index], pair_b_n[index],
                          pair_c_n[index], pair_d_n[index]);
            end
        end
    end

    // analog cells, one step at a time
    real    step;
    real    envelope;
    real    filtered_p;
    real    filtered_n;
    real    rate_p;
    real    rate_n;
    real    offset_p;
    real    offset_n;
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
        rate_p     = 0.0;
        rate_n     = 0.0;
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
            rate_p     = 0.0;
            rate_n     = 0.0;
            outp       = 0.0;
            outn       = 0.0;
        end else if ($isunknown(code) || !fitted[code]) begin
            $fatal(1, "kisbal_model: trim code %b has no fit in %s", {trim2, trim1, trim0}, FIT);
        end else if (pd !== 1'b0 || iref !== 1'b1) begin
            envelope   = 0.0;
            filtered_p = 0.0;
            filtered_n = 0.0;
            rate_p     = 0.0;
            rate_n     = 0.0;
            outp       = rest_p[code];
            outn       = rest_n[code];
        end else begin
            // white noise over the model's bandwidth of 1/(2 step)
            x = rf_in;
            if (NOISE)
                x += noise[code] * $sqrt(1.0 / (2.0 * step)) * $dist_normal(seed, 0, 1000000) / 1.0e6;

            // bias: envelope' = (1 - envelope) / tau
            envelope += (1.0 - envelope) * (1.0 - $exp(-step / tau[code]));

            // each output: y'' = w^2 (x - y) - (w / q) y', with w = 2 pi pole and x taken
            // at the middle of the step, then the zero as y + lead y'
            midpoint   = (x + last_x) / 2.0;
            offset_p   = filtered_p - midpoint;
            offset_n   = filtered_n - midpoint;
            filtered_p = midpoint + pair_a_p[code] * offset_p + pair_b_p[code] * rate_p;
            filtered_n = midpoint + pair_a_n[code] * offset_n + pair_b_n[code] * rate_n;
            rate_p     = pair_c_p[code] * offset_p + pair_d_p[code] * rate_p;
            rate_n     = pair_c_n[code] * offset_n + pair_d_n[code] * rate_n;
            last_x     = x;

            // outp - outn = a1 x + a3 x^3, with a1 = gain_p - gain_n at low frequency
            cubic = a3[code] * x * x * x;
            outp  = rest_p[code] + envelope * (active_p[code] - rest_p[code]
                                               + gain_p[code] * (filtered_p + lead_p[code] * rate_p) + cubic / 2.0);
            outn  = rest_n[code] + envelope * (active_n[code] - rest_n[code]
                                               + gain_n[code] * (filtered_n + lead_n[code] * rate_n) - cubic / 2.0);
        end
    end

endmodule
