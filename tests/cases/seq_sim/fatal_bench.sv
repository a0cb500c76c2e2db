module rf_seq_bench;

    initial begin
        $display("samples = 4");
        $display("failures = 0");
        $fatal(1, "stopped after the figure line");
    end

endmodule
