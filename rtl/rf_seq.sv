module rf_seq #(
    parameter int CHANNELS = 4,
    parameter bit SLAVE = 0
) (
    input  logic                clk,
    input  logic                rst_n,
    output logic [CHANNELS-1:0] sel,
    output logic                sync
);

    localparam int WIDTH = CHANNELS > 1 ? $clog2(CHANNELS) : 1;
    localparam logic [WIDTH-1:0] LAST = WIDTH'(CHANNELS - 1);

    // a slave follows an external frame start, which has no port yet
    if (SLAVE) begin : g_slave
        $error("rf_seq: slave mode is not implemented");
    end

    logic             running;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             wrap;

    assign wrap = running && count == LAST;
    assign count_next = !running || wrap ? '0 : count + 1'b1;

    // outputs are registered, decoded from the next count, so they cannot glitch
    // (the kit has no set flop, so SEL1 comes from a reset flop through one inverter)
    always_ff @(posedge clk or negedge rst_n) begin
        // Channel 1 stays on the column through reset, because a column that no follower drives
        // leaves the buffer with no operating point. The first edge keeps it and starts the count.
        if (!rst_n) begin
            running <= 1'b0;
            count <= '0;
            sel <= CHANNELS'(1);
            sync <= 1'b0;
        end else begin
            running <= 1'b1;
            count <= count_next;
            sel <= CHANNELS'(1) << count_next;
            sync <= wrap;
        end
    end

endmodule
