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
    real dt, vcm;
    real c_dl, g_leak;
    real c1, c3, c_in, c_p, c_mid, c_l;
    real gm, go, out_min, out_max;
    real if0, n_vt, i_leak;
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
        v[OUT] = v[INN] + across;
        v[MID] = vcm + n_vt * $ln((boltzmann(v[OUT]) + boltzmann(v[INN])) / 2.0);
        tissue_old = vcm;
    endtask

    function automatic real boltzmann(input real volts);
        real exponent;
        exponent = (volts - vcm) / n_vt;
        if (exponent > 60.0) exponent = 60.0;
        return $exp(exponent);
    endfunction

    // Each node's current balance for the next step, written as
    //   a_node_X * v(X) + ... = b_node
    // with capacitor currents C * (dv - dv_last) / dt. M1 is two halves of the weak-inversion
    // law, both ends referred to the n-well on VCM, linearized at the iterate y.
    real e_out, e_mid, e_inn;
    real i_top, g_top_out, g_top_mid, i_bottom, g_bottom_mid, g_bottom_inn;
    real k_in, k_c1, k_c3, k_p, k_mid, k_l, g_switch;
    real in_in, in_inn, in_b;
    real inn_in, inn_inn, inn_mid, inn_out, inn_b;
    real mid_inn, mid_mid, mid_out, mid_b;
    real out_inn, out_mid, out_out, out_b;
    real inn_inn_r, inn_out_r, inn_b_r, out_inn_r, out_out_r, out_b_r, det;

    task automatic step(input real tissue_new, input logic closed);
        k_in = c_dl / dt;
        k_c1 = c1 / dt;
        k_c3 = c3 / dt;
        k_p = (c_p) / dt;
        k_mid = c_mid / dt;
        k_l = c_l / dt;
        g_switch = closed ? g_sw : 0.0;

        // M1 halves, OUT to MID and MID to INN
        e_out = boltzmann(y[OUT]);
        e_mid = boltzmann(y[MID]);
        e_inn = boltzmann(y[INN]);
        i_top = 2.0 * if0 * (e_out - e_mid);
        g_top_out = 2.0 * if0 * e_out / n_vt;
        g_top_mid = 2.0 * if0 * e_mid / n_vt;
        i_bottom = 2.0 * if0 * (e_mid - e_inn);
        g_bottom_mid = g_top_mid;
        g_bottom_inn = 2.0 * if0 * e_inn / n_vt;

        // IN: double layer and leakage from the tissue, C1, pad parasitic (series resistance left out)
        in_in = k_in + g_leak + k_c1 + c_in / dt;
        in_inn = -k_c1;
        in_b = k_in * (v[IN] - tissue_old + tissue_new) + g_leak * tissue_new
             + k_c1 * (v[IN] - v[INN]) + c_in / dt * v[IN];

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

    // Newton iterations within the step. INN and MID move at most two n*VT an iteration,
    // because a linearization far below a node's new level lets it overshoot where M1 conducts hard.
    localparam int ITERATIONS = 40;
    localparam real CONVERGED = 1e-9;
    real change, largest;

    always @(posedge tick) begin
        for (int node = 0; node < NODES; node++) y[node] = v[node];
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
            if (largest < CONVERGED) break;
        end
        for (int node = 0; node < NODES; node++) v[node] = y[node];
        tissue_old = tissue;
    end

    assign out = v[OUT];
    assign inn = v[INN];

endmodule
