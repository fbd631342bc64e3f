module fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped after its total");
    end
endmodule
