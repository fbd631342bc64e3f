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
    logic       settled;
    logic       precharge;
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

    // the gate closes once settled is set and stays closed until en falls
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (enable_sync & ~settled),
        .GCLK (gated_clk)
    );

    // en releases these resets asynchronously, which is safe because the
    // clock stays gated for two more cycles. precharge spans count 0 to 3
    // and settle count 4 to 15.
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            awake     <= 1'b0;
            precharge <= 1'b0;
            settled   <= 1'b0;
            count     <= 4'd0;
        end else if (!awake) begin
            awake     <= 1'b1;
            precharge <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd3)
                precharge <= 1'b0;
            if (count == 4'd15)
                settled <= 1'b1;
        end

    // en gates the outputs, because the flops leave the supply ramp in any
    // state. below the device thresholds an unloaded gate output sits at a
    // capacitive divide of the ramp, about 0.6 of it for and2 but 0.3 for
    // nor4b with its two spare pull-downs tied low, which keeps ready under
    // half of the supply.
    sky130_fd_sc_hd__nor4b_1 ready_gate (
        .A   (~settled),
        .B   (1'b0),
        .C   (1'b0),
        .D_N (en),
        .Y   (ready)
    );

    sky130_fd_sc_hd__nor4b_1 precharge_gate (
        .A   (~precharge),
        .B   (1'b0),
        .C   (1'b0),
        .D_N (en),
        .Y   (pre)
    );

    sky130_fd_sc_hd__nor4b_1 power_up_gate (
        .A   (~awake),
        .B   (1'b0),
        .C   (1'b0),
        .D_N (en),
        .Y   (pd_b)
    );

    sky130_fd_sc_hd__nand2_1 power_down_gate (
        .A (awake),
        .B (en),
        .Y (pd)
    );

endmodule
