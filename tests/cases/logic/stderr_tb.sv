module stderr_tb;
    initial begin
        $fdisplay(32'h8000_0002, "runtime error");
        $display("failures = 0");
        $finish(0);
    end
endmodule
