// divtail model pile-up bench

`timescale 1ns / 1fs

module pileup_tb;

    `include "model_dut.svh"

    parameter real CHARGE_E    = 25000.0;
    parameter real TAU_T_S     = 200e-9;
    parameter real T_RISE_S    = 0.1e-9;
    parameter integer VTCD     = 1;
    parameter real RATE_HZ     = 1e6;
    parameter integer PULSES   = 400;
    parameter integer LEAD_PULSES = 20;
    parameter integer SEED     = 1;
    parameter real PEAK_V      = 0.0;
    parameter real PEAKING_S   = 0.0;

    localparam real ELECTRON_C = 1.602176634e-19;
    localparam real CHARGE_C = CHARGE_E * ELECTRON_C;
    localparam real I0_A = CHARGE_C / (TAU_T_S - T_RISE_S);
    localparam real STEP_NS = DT_S * 1e9;
    localparam integer TOTAL = LEAD_PULSES + PULSES;
    // Search each peak up to one peaking time after the nominal peak
    localparam real WINDOW_S = 2.0 * PEAKING_S;
    localparam real TAIL_DECAY = $exp(-DT_S / TAU_T_S);
    localparam real RISE_DECAY = $exp(-DT_S / T_RISE_S);
    localparam real DC_V = RATE_HZ * CHARGE_C * A * (VTCD != 0 ? RM_OHM : RM_OFF_OHM);


    real arrival[0:TOTAL-1];
    real baseline[0:TOTAL-1];
    real highest[0:TOTAL-1];

    integer seed, k, next, first_open, j, counted;
    real t_sample, t_window, u, tail_left, rise_left, charge, y;
    real error_pct, error_sum, error_square_sum, baseline_sum;

    initial begin
        if (PEAK_V <= 0.0 || PEAKING_S <= 0.0 || RATE_HZ <= 0.0 || PULSES < 1 || CHARGE_E <= 0.0)
            $fatal(1, "pileup_tb: PEAK_V, PEAKING_S, RATE_HZ, PULSES and CHARGE_E must be positive");
        $display("pileup_tb: %0d pulses after %0d lead-in, %0.4g Hz, VTCD %0d, step %0.3g ns, seed %0d",
                 PULSES, LEAD_PULSES, RATE_HZ, VTCD, STEP_NS, SEED);

        // Draw the Poisson arrival times
        seed = SEED;
        for (j = 0; j < TOTAL; j = j + 1) begin
            u = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
            arrival[j] = (j > 0 ? arrival[j - 1] : 0.0) - $ln(u) / RATE_HZ;
        end

        vtcd = (VTCD != 0);
        iin_a = 0.0;
        rst_n = 1'b0;
        #(STEP_NS / 4.0) rst_n = 1'b1;
        #(STEP_NS / 4.0);

        next = 0;
        first_open = 0;
        counted = 0;
        tail_left = 0.0;
        rise_left = 0.0;
        error_sum = 0.0;
        error_square_sum = 0.0;
        baseline_sum = 0.0;

        // Each pass starts the input step centred on sample k and reads sample k - 1
        for (k = 1; first_open < TOTAL; k = k + 1) begin
            y = vout_v;
            if (y != y || y > 1e300 || y < -1e300)
                $fatal(1, "pileup_tb: output is not finite at %0.3f ns", (k - 1) * STEP_NS);
            t_sample = (k - 1) * DT_S;

            // Track the highest output in each open window
            for (j = first_open; j < next; j = j + 1)
                if (t_sample >= arrival[j] && y > highest[j])
                    highest[j] = y;

            // Close the windows that have ended
            while (first_open < next && t_sample > arrival[first_open] + WINDOW_S) begin
                if (first_open >= LEAD_PULSES) begin
                    error_pct = 100.0 * (highest[first_open] - PEAK_V) / PEAK_V;
                    error_sum = error_sum + error_pct;
                    error_square_sum = error_square_sum + error_pct * error_pct;
                    baseline_sum = baseline_sum + baseline[first_open];
                    counted = counted + 1;
                end
                first_open = first_open + 1;
            end

            // Deliver the charge of the step from the pulses already running
            t_window = (k - 0.5) * DT_S;
            charge = tail_left * (1.0 - TAIL_DECAY) - rise_left * (1.0 - RISE_DECAY);
            tail_left = tail_left * TAIL_DECAY;
            rise_left = rise_left * RISE_DECAY;

            // Add the pulses that arrive within the step
            while (next < TOTAL && arrival[next] < t_window + DT_S) begin
                u = t_window + DT_S - arrival[next];
                charge = charge + I0_A * (TAU_T_S * (1.0 - $exp(-u / TAU_T_S)) - T_RISE_S * (1.0 - $exp(-u / T_RISE_S)));
                tail_left = tail_left + I0_A * TAU_T_S * $exp(-u / TAU_T_S);
                rise_left = rise_left + I0_A * T_RISE_S * $exp(-u / T_RISE_S);
                baseline[next] = y;
                highest[next] = -1e300;
                next = next + 1;
            end

            iin_a = charge / DT_S;
            #(STEP_NS);
        end

        $display("pulses = %0d", counted);
        $display("simulated_ms = %.4f", arrival[TOTAL - 1] * 1e3);
        $display("isolated_peak_mv = %.4f", PEAK_V * 1e3);
        $display("peak_error_mean_pct = %.4f", error_sum / counted);
        $display("peak_error_rms_pct = %.4f", $sqrt(error_square_sum / counted));
        $display("baseline_mv = %.4f", 1e3 * baseline_sum / counted);
        $display("baseline_pct = %.4f", 100.0 * baseline_sum / counted / PEAK_V);
        $display("dc_expected_mv = %.4f", DC_V * 1e3);
        $display("dc_expected_pct = %.4f", 100.0 * DC_V / PEAK_V);
        $finish(0);
    end

endmodule
