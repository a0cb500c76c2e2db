`timescale 1ns / 1ps

module rf_front_tb;

    localparam real CLOCK_PERIOD_NS = 1e9 / 565e3;

    logic tick = 1'b0, clk = 1'b0, rst_n = 1'b1, settle = 1'b0;
    real tissue1, tissue2, tissue3, tissue4;
    real out1, out2, out3, out4, col, aout, sample;
    logic [3:0] sel;
    logic sync;

    real dt, vcm, step1, step2, step3, step4, step_at, now;
    longint steps, every;
    string table_path;
    int file;

    rf_front_model front (
        .tick(tick), .clk(clk), .rst_n(rst_n), .settle(settle),
        .tissue1(tissue1), .tissue2(tissue2), .tissue3(tissue3), .tissue4(tissue4),
        .out1(out1), .out2(out2), .out3(out3), .out4(out4),
        .col(col), .aout(aout), .sample(sample), .sel(sel), .sync(sync)
    );

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "rf_front_tb: +%s is missing", name);
        return value;
    endfunction

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    initial begin
        dt = required("dt");
        vcm = required("vcm");
        step1 = required("step1");
        step2 = required("step2");
        step3 = required("step3");
        step4 = required("step4");
        step_at = required("step_at");
        steps = longint'(required("steps"));
        every = longint'(required("every"));
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "rf_front_tb: +table is missing");
        file = $fopen(table_path, "w");
        if (file == 0) $fatal(1, "rf_front_tb: cannot write %s", table_path);
        $fwrite(file, "time out1 out2 out3 out4 col aout sample sel sync\n");

        #1 rst_n = 1'b0;
        tissue1 = vcm;
        tissue2 = vcm;
        tissue3 = vcm;
        tissue4 = vcm;
        for (longint k = 1; k <= steps; k++) begin
            now = k * dt;
            if (now >= step_at) begin
                tissue1 = vcm + step1;
                tissue2 = vcm + step2;
                tissue3 = vcm + step3;
                tissue4 = vcm + step4;
            end
            if (now >= 2e-6) rst_n = 1'b1;
            #(dt * 1e9 / 2) tick = 1'b1;
            #(dt * 1e9 / 2) tick = 1'b0;
            if (k % every == 0)
                $fwrite(file, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %0d %0d\n",
                        now, out1, out2, out3, out4, col, aout, sample, sel, sync);
        end
        $fclose(file);
        $finish;
    end

endmodule
