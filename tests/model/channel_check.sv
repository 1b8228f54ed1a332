// divtail model step response check

`timescale 1ns / 1fs

module channel_check;

    localparam real DT_S = 50e-12;
    localparam real STEP_NS = DT_S * 1e9;
    localparam real STEP_A = 1e-6;
    localparam integer STEP_AFTER = 200;
    localparam real T_STEP_NS = (STEP_AFTER + 0.5) * STEP_NS;
    localparam real A = 5.0;
    localparam real RM_OHM = 80e3;
    localparam real RM_OFF_OHM = 270e3;
    localparam real TOLERANCE = 1e-4;
    localparam integer CHECKS = 12;

    logic rst_n;
    logic vtcd_on;
    logic vtcd_off;
    real iin_a;
    real v_real, v_complex, v_off;

    // Real shaper poles: tau_s = 30 ns and Q = 0.4 give 15 ns and 60 ns
    divtail_channel #(
        .A(A), .RM_OHM(RM_OHM), .TAU_IN_S(2e-9), .TAU_S_S(30e-9), .Q(0.4), .TAU_TC_S(200e-9),
        .TAU_G_S(10e-9), .TAU_L_S(5e-9), .RM_OFF_OHM(RM_OFF_OHM), .TAU_OFF_S(20e-9), .DT_S(DT_S)
    ) real_poles (
        .rst_n(rst_n), .vtcd(vtcd_on), .iin_a(iin_a), .vout_v(v_real)
    );

    // Complex shaper poles: tau_s = 36 ns and Q = 0.6
    divtail_channel #(
        .A(A), .RM_OHM(RM_OHM), .TAU_IN_S(2e-9), .TAU_S_S(36e-9), .Q(0.6), .TAU_TC_S(200e-9),
        .TAU_G_S(20e-9), .TAU_L_S(5e-9), .RM_OFF_OHM(RM_OFF_OHM), .TAU_OFF_S(20e-9), .DT_S(DT_S)
    ) complex_poles (
        .rst_n(rst_n), .vtcd(vtcd_on), .iin_a(iin_a), .vout_v(v_complex)
    );

    // Cancellation off: tau_off = 20 ns
    divtail_channel #(
        .A(A), .RM_OHM(RM_OHM), .TAU_IN_S(2e-9), .TAU_S_S(30e-9), .Q(0.4), .TAU_TC_S(200e-9),
        .TAU_G_S(10e-9), .TAU_L_S(5e-9), .RM_OFF_OHM(RM_OFF_OHM), .TAU_OFF_S(20e-9), .DT_S(DT_S)
    ) cancellation_off (
        .rst_n(rst_n), .vtcd(vtcd_off), .iin_a(iin_a), .vout_v(v_off)
    );

    // The step responses below are the partial fractions of H(s)/s, each
    // normalised to its final value. A real pole tk gives the term
    // -(1 - tau_tc/tk) / prod_j(1 - tj/tk) * exp(-t/tk), typed in as exact
    // fractions. The complex pair of the second case gives
    // exp(-alpha t) (B cos(omega t) + C sin(omega t)) with alpha = 1/(2 Q tau_s)
    // and omega = sqrt(1 - 1/(4 Q^2))/tau_s = sqrt(11)/216 per ns.
    function automatic real step_real_poles(input real t);
        return 1.0 + 33.0 / 377.0 * $exp(-t / 2.0) - 555.0 / 26.0 * $exp(-t / 15.0)
             + 1344.0 / 319.0 * $exp(-t / 60.0) + 19.0 * $exp(-t / 10.0) - 65.0 / 22.0 * $exp(-t / 5.0);
    endfunction

    function automatic real step_complex_poles(input real t);
        real alpha, omega;
        alpha = 1.0 / 43.2;
        omega = $sqrt(11.0) / 216.0;
        return 1.0 + 22.0 / 885.0 * $exp(-t / 2.0) + 1000.0 / 93.0 * $exp(-t / 20.0)
             - 1625.0 / 3063.0 * $exp(-t / 5.0)
             + $exp(-alpha * t) * (-11.247021300636336 * $cos(omega * t) + 11.95792918242397 * $sin(omega * t));
    endfunction

    function automatic real step_off(input real t);
        return 1.0 + 1.0 / 54.0 * $exp(-t / 2.0) - 80.0 / 27.0 * $exp(-t / 20.0)
             + 2.5 * $exp(-t / 10.0) - 5.0 / 9.0 * $exp(-t / 5.0);
    endfunction

    real check_ns[0:CHECKS-1] = '{2.0, 5.0, 10.0, 20.0, 30.0, 40.0, 70.0, 100.0, 150.0, 250.0, 400.0, 1000.0};
    real worst[0:2];
    integer k, c, last_sample, failures;
    real t_ns, error;
    real final_v[0:2];
    real sample_ns[0:CHECKS-1];

    task automatic compare(input integer which, input string name, input real t, input real measured, input real reference);
        error = measured / final_v[which] - reference;
        if (error < 0.0)
            error = -error;
        if (!(error <= worst[which]))
            worst[which] = error;
        if (!(error <= TOLERANCE)) begin
            $display("channel_check: %s at %0.3f ns: model %0.6f, closed form %0.6f of the final value",
                     name, t, measured / final_v[which], reference);
            failures = failures + 1;
        end
    endtask

    initial begin
        final_v[0] = A * RM_OHM * STEP_A;
        final_v[1] = A * RM_OHM * STEP_A;
        final_v[2] = A * RM_OFF_OHM * STEP_A;
        worst[0] = 0.0;
        worst[1] = 0.0;
        worst[2] = 0.0;
        failures = 0;

        // Place each check on the sample nearest its time
        for (c = 0; c < CHECKS; c = c + 1)
            sample_ns[c] = $floor((T_STEP_NS + check_ns[c]) / STEP_NS + 0.5) * STEP_NS;
        last_sample = $rtoi((T_STEP_NS + check_ns[CHECKS - 1]) / STEP_NS + 0.5);

        vtcd_on = 1'b1;
        vtcd_off = 1'b0;
        iin_a = 0.0;
        rst_n = 1'b0;
        #(STEP_NS / 4.0) rst_n = 1'b1;
        #(STEP_NS / 4.0);

        // Apply the step half way between two samples and read each sample
        $display("channel_check: %0.1f uA step at %0.3f ns, tolerance %g of the final value", STEP_A * 1e6, T_STEP_NS, TOLERANCE);
        c = 0;
        for (k = 1; k <= last_sample; k = k + 1) begin
            iin_a = k > STEP_AFTER ? STEP_A : 0.0;
            #(STEP_NS);
            if (v_real != v_real || v_complex != v_complex || v_off != v_off)
                $fatal(1, "channel_check: output is NaN at %0.3f ns", k * STEP_NS);
            if (c < CHECKS && k * STEP_NS >= sample_ns[c] - 0.5 * STEP_NS) begin
                t_ns = k * STEP_NS - T_STEP_NS;
                compare(0, "real poles", t_ns, v_real, step_real_poles(t_ns));
                compare(1, "complex poles", t_ns, v_complex, step_complex_poles(t_ns));
                compare(2, "cancellation off", t_ns, v_off, step_off(t_ns));
                c = c + 1;
            end
        end

        $display("channel_check: real poles, worst error %.2e of the final value at %0d times", worst[0], c);
        $display("channel_check: complex poles, worst error %.2e of the final value at %0d times", worst[1], c);
        $display("channel_check: cancellation off, worst error %.2e of the final value at %0d times", worst[2], c);
        if (c != CHECKS)
            $fatal(1, "channel_check: %0d of %0d times were compared", c, CHECKS);
        if (failures > 0)
            $fatal(1, "channel_check: %0d comparisons out of tolerance", failures);
        $display("PASS");
        $finish(0);
    end

endmodule
