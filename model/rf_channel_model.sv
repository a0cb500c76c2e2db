`timescale 1ns / 1ps

// One channel of rf_amp behind the electrode, solved by backward Euler at a fixed step. Every
// value comes in as a plusarg, so one build serves every corner.
module rf_channel_model (
    input  logic tick,
    input  real  tissue,
    input  logic settle,
    output real  out,
    output real  inn
);

    localparam int IN = 0, INN = 1, MID = 2, OUT = 3, NODES = 4;

    // electrode, capacitors, OTA, pseudo-resistor, switch
    real dt, h, vcm;
    real c_dl, g_leak;
    real c1, c3, c_in, c_p, c_mid, c_l;
    real gm, go, out_min, out_max;
    real if0, n_vt, v_p, i_leak;
    real slope_rest;
    real g_sw;

    // node voltages at the last step, and the system of the next one
    real v[0:NODES-1];
    real y[0:NODES-1];
    real x[0:NODES-1];
    real tissue_old;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "rf_channel_model: +%s is missing", name);
        return value;
    endfunction

    initial begin
        dt = required("dt");
        vcm = required("vcm");
        c_dl = required("c_dl");
        g_leak = 1.0 / required("r_leak");
        c1 = required("c1");
        c3 = required("c3");
        c_in = required("c_in");
        c_p = required("c_p");
        c_mid = required("c_mid");
        c_l = required("c_l");
        gm = required("gm");
        go = required("go");
        out_min = required("out_min");
        out_max = required("out_max");
        if0 = required("if0");
        n_vt = required("n_vt");
        v_p = required("v_p");
        slope_rest = softplus(-v_p / (2.0 * n_vt)) * logistic(-v_p / (2.0 * n_vt));
        i_leak = required("i_leak");
        g_sw = required("g_sw");
        rest();
    end

    // operating point: the leakage into INN held off by M1, the OTA holding INN near VCM
    task automatic rest;
        real across;
        if (i_leak >= if0) $fatal(1, "rf_channel_model: leakage into INN exceeds IF0, no operating point");
        across = n_vt * $ln(1.0 - i_leak / if0);
        v[IN] = vcm;
        v[INN] = vcm - across * go / (go + gm);
        if (inversion(v[INN]) <= i_leak / if0)
            $fatal(1, "rf_channel_model: leakage into INN exceeds M1's reach, no operating point");
        v[OUT] = level(inversion(v[INN]) - i_leak / if0);
        v[MID] = level((inversion(v[OUT]) + inversion(v[INN])) / 2.0);
        tissue_old = vcm;
    endtask

    function automatic real softplus(input real z);
        if (z < -15.0) return $exp(z);
        if (z > 0.0) return z + $ln(1.0 + $exp(-z));
        return $ln(1.0 + $exp(z));
    endfunction

    function automatic real logistic(input real z);
        if (z < 0.0) return $exp(z) / (1.0 + $exp(z));
        return 1.0 / (1.0 + $exp(-z));
    endfunction

    // M1's terminal function of a node level, ln^2(1 + exp(x/2)) as in EKV with x = (V - VCM - v_p) / nVT.
    // It is scaled to run as exp((V - VCM) / nVT) below v_p, so IF0 and nVT keep their weak-inversion
    // meaning and the slope at VCM is exactly that of the exponential law.
    function automatic real inversion(input real volts);
        real half;
        half = softplus((volts - vcm - v_p) / (2.0 * n_vt));
        return half * half / slope_rest;
    endfunction

    function automatic real inversion_slope(input real volts);
        real z;
        z = (volts - vcm - v_p) / (2.0 * n_vt);
        return softplus(z) * logistic(z) / (n_vt * slope_rest);
    endfunction

    function automatic real level(input real value);
        real half, z;
        half = $sqrt(value * slope_rest);
        if (half < 1e-6) z = $ln(half);
        else if (half > 30.0) z = half;
        else z = $ln($exp(half) - 1.0);
        return vcm + v_p + 2.0 * n_vt * z;
    endfunction

    // Each node's current balance for the next step, written as
    //   a_node_X * v(X) + ... = b_node
    // with capacitor currents C * (dv - dv_last) / h over a substep h. M1 is two halves of the
    // law above, both ends referred to the n-well on VCM, linearized at the iterate y.
    real e_out, e_mid, e_inn;
    real i_top, g_top_out, g_top_mid, i_bottom, g_bottom_mid, g_bottom_inn;
    real k_in, k_c1, k_c3, k_p, k_mid, k_l, g_switch;
    real in_in, in_inn, in_b;
    real inn_in, inn_inn, inn_mid, inn_out, inn_b;
    real mid_inn, mid_mid, mid_out, mid_b;
    real out_inn, out_mid, out_out, out_b;
    real inn_inn_r, inn_out_r, inn_b_r, out_inn_r, out_out_r, out_b_r, det;

    task automatic step(input real tissue_new, input logic closed);
        k_in = c_dl / h;
        k_c1 = c1 / h;
        k_c3 = c3 / h;
        k_p = (c_p) / h;
        k_mid = c_mid / h;
        k_l = c_l / h;
        g_switch = closed ? g_sw : 0.0;

        // M1 halves, OUT to MID and MID to INN
        e_out = inversion(y[OUT]);
        e_mid = inversion(y[MID]);
        e_inn = inversion(y[INN]);
        i_top = 2.0 * if0 * (e_out - e_mid);
        g_top_out = 2.0 * if0 * inversion_slope(y[OUT]);
        g_top_mid = 2.0 * if0 * inversion_slope(y[MID]);
        i_bottom = 2.0 * if0 * (e_mid - e_inn);
        g_bottom_mid = g_top_mid;
        g_bottom_inn = 2.0 * if0 * inversion_slope(y[INN]);

        // IN: double layer and leakage from the tissue, C1, pad parasitic (series resistance left out)
        in_in = k_in + g_leak + k_c1 + c_in / h;
        in_inn = -k_c1;
        in_b = k_in * (v[IN] - tissue_old + tissue_new) + g_leak * tissue_new
             + k_c1 * (v[IN] - v[INN]) + c_in / h * v[IN];

        // INN: C1, C3, parasitic, lower half of M1, switch, leakage
        inn_in = -k_c1;
        inn_inn = k_c1 + k_c3 + k_p + g_bottom_inn + g_switch;
        inn_mid = -g_bottom_mid;
        inn_out = -k_c3 - g_switch;
        inn_b = k_c1 * (v[INN] - v[IN]) + k_c3 * (v[INN] - v[OUT]) + k_p * v[INN]
              + i_bottom - g_bottom_mid * y[MID] + g_bottom_inn * y[INN] + i_leak;

        // MID: the chain's capacitance, both halves of M1
        mid_inn = -g_bottom_inn;
        mid_mid = k_mid + g_bottom_mid + g_top_mid;
        mid_out = -g_top_out;
        mid_b = k_mid * v[MID] - i_bottom + g_bottom_mid * y[MID] - g_bottom_inn * y[INN]
              + i_top - g_top_out * y[OUT] + g_top_mid * y[MID];

        // OUT: C3, load, upper half of M1, switch, gm * (VCM - INN) and its output conductance
        out_inn = -k_c3 - g_switch + gm;
        out_mid = -g_top_mid;
        out_out = k_c3 + k_l + g_top_out + g_switch + go;
        out_b = k_c3 * (v[OUT] - v[INN]) + k_l * v[OUT]
              - i_top + g_top_out * y[OUT] - g_top_mid * y[MID] + (gm + go) * vcm;

        // IN and MID eliminated, leaving INN and OUT
        inn_inn_r = inn_inn - inn_in * in_inn / in_in - inn_mid * mid_inn / mid_mid;
        inn_out_r = inn_out - inn_mid * mid_out / mid_mid;
        inn_b_r = inn_b - inn_in * in_b / in_in - inn_mid * mid_b / mid_mid;
        out_inn_r = out_inn - out_mid * mid_inn / mid_mid;
        out_out_r = out_out - out_mid * mid_out / mid_mid;
        out_b_r = out_b - out_mid * mid_b / mid_mid;

        det = inn_inn_r * out_out_r - inn_out_r * out_inn_r;
        x[OUT] = (inn_inn_r * out_b_r - out_inn_r * inn_b_r) / det;

        // output stage at its rail: OUT held there
        if (x[OUT] > out_max) x[OUT] = out_max;
        if (x[OUT] < out_min) x[OUT] = out_min;

        x[INN] = (inn_b_r - inn_out_r * x[OUT]) / inn_inn_r;
        x[IN] = (in_b - in_inn * x[INN]) / in_in;
        x[MID] = (mid_b - mid_inn * x[INN] - mid_out * x[OUT]) / mid_mid;
    endtask

    // Newton iterations within the substep. INN and MID move at most two n*VT an iteration,
    // because a linearization far below a node's new level lets it overshoot where M1 conducts hard.
    localparam int ITERATIONS = 40;
    localparam real CONVERGED = 1e-9;
    real change, largest;
    logic converged;

    task automatic newton;
        for (int node = 0; node < NODES; node++) y[node] = v[node];
        converged = 1'b0;
        for (int iteration = 0; iteration < ITERATIONS; iteration++) begin
            step(tissue, settle);
            largest = 0.0;
            for (int node = 0; node < NODES; node++) begin
                change = x[node] - y[node];
                if (node == INN || node == MID) begin
                    if (change > 2.0 * n_vt) change = 2.0 * n_vt;
                    if (change < -2.0 * n_vt) change = -2.0 * n_vt;
                end
                if ($abs(change) > largest) largest = $abs(change);
                y[node] = y[node] + change;
            end
            if (largest < CONVERGED) begin
                converged = 1'b1;
                break;
            end
        end
    endtask

    // Each tick is split into halved substeps while OUT or MID would move more than STRIDE in one.
    // Once M1 conducts in strong inversion the loop through it rings within microseconds, and a
    // step of the record's length would damp that away together with the undershoot it leaves.
    localparam real STRIDE = 10e-3;
    localparam real SHORTEST = 1.0 / 65536.0;
    real done, share, moved;

    always @(posedge tick) begin
        done = 0.0;
        share = 1.0;
        while (done < 1.0) begin
            if (share > 1.0 - done) share = 1.0 - done;
            h = share * dt;
            newton();
            moved = $abs(y[OUT] - v[OUT]);
            if ($abs(y[MID] - v[MID]) > moved) moved = $abs(y[MID] - v[MID]);
            if ((moved > STRIDE || !converged) && share > SHORTEST) begin
                share = share / 2.0;
            end else begin
                for (int node = 0; node < NODES; node++) v[node] = y[node];
                tissue_old = tissue;
                done = done + share;
                share = 2.0 * share;
            end
        end
    end

    assign out = v[OUT];
    assign inn = v[INN];

endmodule
