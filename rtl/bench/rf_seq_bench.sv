`timescale 1ns / 1ps

module rf_seq_bench;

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

    // reference model
    // Slot 0 starts on the first rising edge after reset is released, and slot n selects
    // sel[n mod CHANNELS]. Reset and the time up to slot 0 select sel[0]. Every frame after
    // the first opens with sync high for one slot.
    int slot = -1;
    bit checking = 1'b0;
    int samples = 0;
    int failures = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) slot <= -1;
        else slot <= slot + 1;

    function automatic logic [CHANNELS-1:0] expected_sel(int slot);
        int channel;
        channel = slot < 0 ? 0 : slot % CHANNELS;
        expected_sel = '0;
        expected_sel[channel] = 1'b1;
    endfunction

    function automatic logic expected_sync(int slot);
        expected_sync = slot >= CHANNELS && slot % CHANNELS == 0;
    endfunction

    task automatic check(string where);
        logic [CHANNELS-1:0] want_sel;
        logic want_sync;
        bit wrong;
        want_sel = expected_sel(slot);
        want_sync = expected_sync(slot);
        wrong = sel !== want_sel || sync !== want_sync || $isunknown(sel) || $countones(sel) != 1;
        samples++;
        if (wrong) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0.2f us (%s, slot %0d): sel %b sync %b, expected sel %b sync %b",
                         $realtime / 1000.0, where, slot, sel, sync, want_sel, want_sync);
        end
    endtask

    // one sample in the middle of every slot
    always @(negedge clk)
        if (checking) check("slot");

    initial begin
        repeat (LIMIT) @(posedge clk);
        $fatal(1, "no end after %0d cycles", LIMIT);
    end

    // stimulus
    // Reset edges stay at least an eighth of a period away from the clock edges, so that
    // recovery and removal are not at stake.
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic assert_reset(string where);
        rst_n = 1'b0;
        #1;
        check(where);
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        #1;
        check("release");
    endtask

    initial begin
        // first reset
        cycles(2);
        checking = 1'b1;
        assert_reset("first reset");
        cycles(3);
        release_reset();
        cycles(10 * CHANNELS);

        // reset in every slot of a frame, held for one to four slots
        for (int position = 0; position < CHANNELS; position++) begin
            while (slot % CHANNELS != position) cycles(1);
            assert_reset("reset in frame");
            cycles(position + 1);
            release_reset();
            cycles(3 * CHANNELS + position);
        end

        // reset pulses shorter than a slot, released in the high or the low half of the clock
        for (int position = 0; position < CHANNELS; position++) begin
            while (slot % CHANNELS != position) cycles(1);
            assert_reset("short reset");
            if (position % 2) @(negedge clk);
            #(PERIOD / 8);
            release_reset();
            cycles(2 * CHANNELS + 1);
        end

        cycles(5 * CHANNELS);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
