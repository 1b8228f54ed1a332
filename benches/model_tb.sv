// divtail model pulse bench

`timescale 1ns / 1fs

module model_tb;

    `include "model_dut.svh"

    parameter real CHARGE_E  = 25000.0;
    parameter real TAU_T_S   = 2e-9;
    parameter real T_RISE_S  = 0.1e-9;
    parameter real T_START_S = 20e-9;
    parameter real T_STOP_S  = 2e-6;
    parameter integer VTCD   = 1;

    localparam real ELECTRON_C = 1.602176634e-19;
    localparam real CHARGE_C = CHARGE_E * ELECTRON_C;
    localparam real I0_A = CHARGE_C / (TAU_T_S - T_RISE_S);
    localparam real STEP_NS = DT_S * 1e9;
    localparam integer SAMPLES = $rtoi(T_STOP_S / DT_S + 0.5) + 1;
    localparam real RESIDUE_DELAY_S = 200e-9;


    // Charge delivered by time t, the integral of EXP(0 I0 ts trise ts taut)
    function automatic real delivered(input real t);
        real u;
        u = t - T_START_S;
        if (u <= 0.0)
            return 0.0;
        return I0_A * (TAU_T_S * (1.0 - $exp(-u / TAU_T_S)) - T_RISE_S * (1.0 - $exp(-u / T_RISE_S)));
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

    real v[];
    real polarity, peak, level, t_rise, t_fall, t_peak, t_residue, residue, lowest, w;
    integer n, n_start, n_peak, n_residue;

    initial begin
        if (CHARGE_E == 0.0 || TAU_T_S <= T_RISE_S || T_RISE_S <= 0.0 || DT_S <= 0.0 || T_STOP_S <= T_START_S)
            $fatal(1, "model_tb: CHARGE_E must be non-zero, 0 < T_RISE_S < TAU_T_S, DT_S > 0 and T_STOP_S > T_START_S");
        $display("model_tb: %0.0f e, tau_t %0.3g ns, VTCD %0d, step %0.3g ps, %0d samples",
                 CHARGE_E, TAU_T_S * 1e9, VTCD, DT_S * 1e12, SAMPLES);

        v = new[SAMPLES];
        v[0] = 0.0;
        vtcd = (VTCD != 0);
        iin_a = 0.0;
        rst_n = 1'b0;
        #(STEP_NS / 4.0) rst_n = 1'b1;

        // Drive each step with the current's mean over the step, taken from
        // the exact charge, so the model receives the whole charge at any step.
        // The model samples at n * DT_S for n from 1, and the bench acts half a
        // step off that grid to avoid a race with it.
        #(STEP_NS / 4.0);
        for (n = 1; n < SAMPLES; n = n + 1) begin
            iin_a = (delivered((n + 0.5) * DT_S) - delivered((n - 0.5) * DT_S)) / DT_S;
            #(STEP_NS);
            v[n] = vout_v;
            if (!finite(v[n]))
                $fatal(1, "model_tb: output is not finite at %0.3f ns", n * STEP_NS);
        end

        // Measure in the direction of the charge
        polarity = CHARGE_E > 0.0 ? 1.0 : -1.0;
        n_start = $rtoi(T_START_S / DT_S) + 1;
        n_peak = n_start;
        for (n = n_start; n < SAMPLES; n = n + 1)
            if (polarity * v[n] > polarity * v[n_peak])
                n_peak = n;
        peak = polarity * v[n_peak];
        if (peak <= 0.0)
            $fatal(1, "model_tb: the output never rises after %0.1f ns", T_START_S * 1e9);
        if (n_peak == SAMPLES - 1)
            $fatal(1, "model_tb: the output still rises at T_STOP_S");

        // Find the crossings of 99.9 % of the peak
        level = 0.999 * peak;
        n = n_peak;
        while (n > n_start && polarity * v[n] >= level)
            n = n - 1;
        if (polarity * v[n] >= level)
            $fatal(1, "model_tb: no rising crossing of 99.9 %% of the peak");
        t_rise = (n + (level - polarity * v[n]) / (polarity * (v[n + 1] - v[n]))) * DT_S;
        n = n_peak;
        while (n < SAMPLES - 1 && polarity * v[n] >= level)
            n = n + 1;
        if (polarity * v[n] >= level)
            $fatal(1, "model_tb: no falling crossing of 99.9 %% of the peak before T_STOP_S");
        t_fall = (n - 1 + (polarity * v[n - 1] - level) / (polarity * (v[n - 1] - v[n]))) * DT_S;
        t_peak = 0.5 * (t_rise + t_fall);

        // Read the residue 200 ns after the peak
        t_residue = t_peak + RESIDUE_DELAY_S;
        n_residue = $rtoi(t_residue / DT_S);
        if (n_residue + 1 >= SAMPLES)
            $fatal(1, "model_tb: T_STOP_S ends before 200 ns after the peak at %0.1f ns", t_peak * 1e9);
        w = t_residue / DT_S - n_residue;
        residue = polarity * ((1.0 - w) * v[n_residue] + w * v[n_residue + 1]);

        // Find the undershoot after the peak
        lowest = 0.0;
        for (n = n_peak; n < SAMPLES; n = n + 1)
            if (polarity * v[n] < lowest)
                lowest = polarity * v[n];

        $display("peak_v = %.6e", polarity * peak);
        $display("peaking_ns = %.4f", (t_peak - T_START_S) * 1e9);
        $display("residue_pct = %.4f", 100.0 * (residue < 0.0 ? -residue : residue) / peak);
        $display("undershoot_pct = %.4f", lowest < 0.0 ? -100.0 * lowest / peak : 0.0);
        $finish(0);
    end

endmodule
