`timescale 1ns / 1ps

// Four channels, their source followers and row switches under rf_seq, the column and the
// output buffer into its sample capacitor. The model steps on tick; CLK drives the sequencer.
module rf_front_model (
    input  logic tick,
    input  logic clk,
    input  logic rst_n,
    input  logic settle,
    input  real  tissue1,
    input  real  tissue2,
    input  real  tissue3,
    input  real  tissue4,
    output real  out1,
    output real  out2,
    output real  out3,
    output real  out4,
    output real  col,
    output real  aout,
    output real  sample,
    output logic [3:0] sel,
    output logic sync
);

    localparam real R_SAMPLE = 100.0, C_SAMPLE = 10e-12;

    real dt, follow_gain, follow_offset, buf_tau, buf_slew_rise, buf_slew_fall;
    real inn1, inn2, inn3, inn4;
    real target, change, limit;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "rf_front_model: +%s is missing", name);
        return value;
    endfunction

    initial begin
        dt = required("dt");
        follow_gain = required("follow_gain");
        follow_offset = required("follow_offset");
        buf_tau = required("buf_tau");
        buf_slew_rise = required("buf_slew_rise");
        buf_slew_fall = required("buf_slew_fall");
        col = 0.0;
        aout = 0.0;
        sample = 0.0;
    end

    rf_channel_model channel1 (.tick(tick), .tissue(tissue1), .settle(settle), .out(out1), .inn(inn1));
    rf_channel_model channel2 (.tick(tick), .tissue(tissue2), .settle(settle), .out(out2), .inn(inn2));
    rf_channel_model channel3 (.tick(tick), .tissue(tissue3), .settle(settle), .out(out3), .inn(inn3));
    rf_channel_model channel4 (.tick(tick), .tissue(tissue4), .settle(settle), .out(out4), .inn(inn4));

    rf_seq #(.CHANNELS(4)) sequencer (.clk(clk), .rst_n(rst_n), .sel(sel), .sync(sync));

    // follower of the selected row onto the column; with no row selected the column holds
    function automatic real follow(input real level);
        return follow_gain * level + follow_offset;
    endfunction

    // buffer: first order at its small-signal time constant, slew-limited both ways
    always @(posedge tick) begin
        case (sel)
            4'b0001: col = follow(out1);
            4'b0010: col = follow(out2);
            4'b0100: col = follow(out3);
            4'b1000: col = follow(out4);
            default: col = col;
        endcase
        change = (col - aout) * (1.0 - $exp(-dt / buf_tau));
        limit = (change > 0.0 ? buf_slew_rise : buf_slew_fall) * dt;
        if (change > limit) change = limit;
        if (change < -limit) change = -limit;
        aout = aout + change;
        sample = sample + (aout - sample) * (1.0 - $exp(-dt / (R_SAMPLE * C_SAMPLE)));
    end

endmodule
