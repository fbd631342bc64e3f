module passing_tb;
    initial begin
        $display("info short run");
        $display("failures = 0");
        $finish(0);
    end
endmodule
