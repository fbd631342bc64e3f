module kisbal_seq (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic pd_b,
    output logic pre,
    output logic ready
);

    logic       enable_meta;
    logic       enable_sync;
    logic       gated_clk;
    logic       awake;
    logic [3:0] count;

    // enable synchroniser, the only flops on the free-running clock
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end

    // the gate closes once ready is set and stays closed until en falls
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (enable_sync & ~ready),
        .GCLK (gated_clk)
    );

    // en releases these resets asynchronously, which is safe because the
    // clock stays gated for two more cycles. precharge spans count 0 to 3
    // and settle count 4 to 11.
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            awake <= 1'b0;
            pre   <= 1'b0;
            ready <= 1'b0;
            count <= 4'd0;
        end else if (!awake) begin
            awake <= 1'b1;
            pre   <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd3)
                pre <= 1'b0;
            if (count == 4'd11)
                ready <= 1'b1;
        end

    assign pd_b = awake;
    assign pd   = ~awake;

endmodule
