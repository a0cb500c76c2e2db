`timescale 1ns / 1ps

module rf_channel_tb;

    logic tick = 1'b0;
    logic settle = 1'b0;
    real tissue, out, inn;

    real dt, vcm, amplitude, frequency, step_at, settle_at, settle_width, now;
    longint steps, every;
    string stimulus, table_path;
    int file;

    rf_channel_model channel (.tick(tick), .tissue(tissue), .settle(settle), .out(out), .inn(inn));

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "rf_channel_tb: +%s is missing", name);
        return value;
    endfunction

    initial begin
        dt = required("dt");
        vcm = required("vcm");
        amplitude = required("amplitude");
        steps = longint'(required("steps"));
        every = longint'(required("every"));
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "rf_channel_tb: +stimulus is missing");
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "rf_channel_tb: +table is missing");
        frequency = 0.0;
        step_at = 0.0;
        settle_at = 0.0;
        settle_width = 0.0;
        if (stimulus == "sine") frequency = required("frequency");
        else if (stimulus == "step") begin
            step_at = required("step_at");
            settle_at = required("settle_at");
            settle_width = required("settle_width");
        end else $fatal(1, "rf_channel_tb: unknown stimulus %s", stimulus);

        file = $fopen(table_path, "w");
        if (file == 0) $fatal(1, "rf_channel_tb: cannot write %s", table_path);
        $fwrite(file, "time tissue out inn\n");
        tissue = vcm;
        #1;
        $fwrite(file, "%.12e %.12e %.12e %.12e\n", 0.0, 0.0, out, inn);

        for (longint k = 1; k <= steps; k++) begin
            now = k * dt;
            // A cosine that starts at its peak leaves the high-pass corner almost no start-up
            // transient, where a sine from zero leaves one of the order of f_hp / f.
            if (stimulus == "sine") tissue = vcm + amplitude * $cos(2.0 * 3.14159265358979 * frequency * now);
            else tissue = now >= step_at ? vcm + amplitude : vcm;
            settle = settle_width > 0.0 && now >= settle_at && now < settle_at + settle_width;
            #(dt * 1e9 / 2) tick = 1'b1;
            #(dt * 1e9 / 2) tick = 1'b0;
            if (k % every == 0) $fwrite(file, "%.12e %.12e %.12e %.12e\n", now, tissue - vcm, out, inn);
        end
        $fclose(file);
        $finish;
    end

endmodule
