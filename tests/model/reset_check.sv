// divtail model reset check

`timescale 1ns / 1fs

module reset_check;

    localparam real DT_S = 50e-12;
    localparam real STEP_NS = DT_S * 1e9;
    localparam real INPUT_A = 1e-6;
    localparam integer HOLD_STEPS = 2000;
    localparam integer RUN_STEPS = 4000;
    localparam integer CYCLES = 3;

    logic rst_n;
    logic [CYCLES-1:0] fresh_rst_n;
    logic vtcd;
    real iin_a;
    real vout_v;
    real fresh_v[0:CYCLES-1];
    integer k, failures;

    divtail_channel #(.DT_S(DT_S)) dut (
        .rst_n(rst_n), .vtcd(vtcd), .iin_a(iin_a), .vout_v(vout_v)
    );

    // Each cycle has a copy that is released for the first time with the
    // bench's model, so that a state that reset leaves behind shows up.
    genvar i;
    for (i = 0; i < CYCLES; i = i + 1) begin : fresh
        divtail_channel #(.DT_S(DT_S)) copy (
            .rst_n(fresh_rst_n[i]), .vtcd(vtcd), .iin_a(iin_a), .vout_v(fresh_v[i])
        );
    end

    // The output is real, so an unknown shows as NaN or infinity
    function automatic bit finite(input real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

    // Print the first few failures only
    task automatic report(input string phase);
        if (failures < 10)
            $display("reset_check: output %g at %0.3f ns %s", vout_v, $realtime, phase);
        failures = failures + 1;
    endtask

    // Hold reset with the input applied, then run beside a fresh copy
    task automatic cycle(input integer index, input logic level);
        rst_n = 1'b0;
        #(STEP_NS / 10.0);
        if (!finite(vout_v) || vout_v != 0.0)
            report("just after reset is asserted");
        vtcd = level;
        for (k = 0; k < HOLD_STEPS; k = k + 1) begin
            #(STEP_NS / 2.0);
            if (!finite(vout_v) || vout_v != 0.0)
                report("in reset");
        end

        rst_n = 1'b1;
        fresh_rst_n[index] = 1'b1;
        for (k = 0; k < RUN_STEPS; k = k + 1) begin
            #(STEP_NS / 2.0);
            if (!finite(vout_v))
                report("after release");
            else if (vout_v != fresh_v[index])
                report($sformatf("after release, against %g from a fresh start", fresh_v[index]));
        end
        if (!(vout_v > 0.0))
            report("after release, where a positive level is expected");
        fresh_rst_n[index] = 1'b0;
        $display("reset_check: VTCD %b, %0d samples held at zero, output %0.4f V after release",
                 level, 2 * HOLD_STEPS, vout_v);
    endtask

    initial begin
        failures = 0;
        fresh_rst_n = '0;

        // Start with reset and VTCD unknown and the input already applied
        iin_a = INPUT_A;
        #(STEP_NS * 3.3);
        if (!finite(vout_v) || vout_v != 0.0)
            report("with reset unknown");
        $display("reset_check: output %g while reset is unknown", vout_v);

        cycle(0, 1'b1);
        cycle(1, 1'b0);

        // Assert reset between two model steps while the output moves
        #(STEP_NS * 0.37);
        cycle(2, 1'b1);

        if (failures > 0)
            $fatal(1, "reset_check: %0d failures", failures);
        $display("PASS");
        $finish(0);
    end

endmodule
