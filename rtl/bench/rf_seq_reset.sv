`timescale 1ns / 1ps

module rf_seq_reset;

    localparam int CHANNELS = 4;
    localparam realtime PERIOD = 1770.0;
    localparam int REPORTED = 10;
    localparam int LIMIT = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [CHANNELS-1:0] sel;
    logic sync;

    rf_seq dut (.clk(clk), .rst_n(rst_n), .sel(sel), .sync(sync));

    always #(PERIOD / 2) clk = ~clk;

    bit checking = 1'b0;
    int samples = 0;
    int unknown = 0;

    // every output bit that is x or z counts once per sample
    task automatic check(string where);
        int count;
        count = $countbits({sel, sync}, 1'bx, 1'bz);
        samples++;
        if (count > 0) begin
            if (unknown < REPORTED)
                $display("unknown output at %0.2f us (%s): sel %b sync %b",
                         $realtime / 1000.0, where, sel, sync);
            unknown += count;
        end
    endtask

    always @(negedge clk)
        if (checking) check(rst_n ? "running" : "reset");

    initial begin
        repeat (LIMIT) @(posedge clk);
        $fatal(1, "no end after %0d cycles", LIMIT);
    end

    initial begin
        // free-running clock before any reset
        repeat (3) @(posedge clk);
        #(PERIOD / 4);

        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check("reset asserted");
        repeat (3) @(posedge clk);
        #(PERIOD / 4);

        rst_n = 1'b1;
        #1;
        check("reset released");
        repeat (6 * CHANNELS) @(posedge clk);
        @(negedge clk);
        #1;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
