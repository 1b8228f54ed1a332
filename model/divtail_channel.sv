// divtail channel, real-number model

`timescale 1ns / 1fs

module divtail_channel #(
    parameter real A          = 5.0,
    parameter real RM_OHM     = 78.8e3,
    parameter real TAU_IN_S   = 2.2e-9,
    parameter real TAU_S_S    = 36.1e-9,
    parameter real Q          = 0.52,
    parameter real TAU_TC_S   = 211e-9,
    parameter real TAU_G_S    = 19.9e-9,
    parameter real TAU_L_S    = 5e-9,
    parameter real RM_OFF_OHM = 270e3,
    parameter real TAU_OFF_S  = 20e-9,
    parameter real DT_S       = 50e-12
) (
    input  logic rst_n,
    input  logic vtcd,
    input  real  iin_a,
    output real  vout_v
);

    // Every section is the bilinear transform of its s-domain factor at DT_S.
    // It treats real and complex shaper poles alike, and at 50 ps it moves
    // the 2.2 ns pole by under 0.01 %.
    localparam real STEP_NS = DT_S * 1e9;
    localparam real C = 2.0 / DT_S;

    // Follower pole, tau_in
    localparam real IN_K = C * TAU_IN_S;
    localparam real IN_B = 1.0 / (1.0 + IN_K);
    localparam real IN_A = (IN_K - 1.0) / (IN_K + 1.0);

    // Shaper, tau_s, Q and tau_tc
    localparam real S_DEN0 = 1.0 + C * TAU_S_S / Q + C * C * TAU_S_S * TAU_S_S;
    localparam real S_DEN1 = 2.0 - 2.0 * C * C * TAU_S_S * TAU_S_S;
    localparam real S_DEN2 = 1.0 - C * TAU_S_S / Q + C * C * TAU_S_S * TAU_S_S;
    localparam real S_B0 = RM_OHM * (1.0 + C * TAU_TC_S) / S_DEN0;
    localparam real S_B1 = RM_OHM * 2.0 / S_DEN0;
    localparam real S_B2 = RM_OHM * (1.0 - C * TAU_TC_S) / S_DEN0;
    localparam real S_A1 = -S_DEN1 / S_DEN0;
    localparam real S_A2 = -S_DEN2 / S_DEN0;

    // Shaper without cancellation, tau_off
    localparam real OFF_K = C * TAU_OFF_S;
    localparam real OFF_B = RM_OFF_OHM / (1.0 + OFF_K);
    localparam real OFF_A = (OFF_K - 1.0) / (OFF_K + 1.0);

    // Gain pole, tau_g
    localparam real G_K = C * TAU_G_S;
    localparam real G_B = A / (1.0 + G_K);
    localparam real G_A = (G_K - 1.0) / (G_K + 1.0);

    // Load pole, tau_L
    localparam real L_K = C * TAU_L_S;
    localparam real L_B = 1.0 / (1.0 + L_K);
    localparam real L_A = (L_K - 1.0) / (L_K + 1.0);

    real in_x1, in_y1;
    real s_x1, s_x2, s_y1, s_y2;
    real off_x1, off_y1;
    real g_x1, g_y1;
    real l_x1, l_y1;

    real x, follower, shaper_on, shaper_off, shaper, gain, load;

    task automatic clear();
        in_x1 = 0.0; in_y1 = 0.0;
        s_x1 = 0.0; s_x2 = 0.0; s_y1 = 0.0; s_y2 = 0.0;
        off_x1 = 0.0; off_y1 = 0.0;
        g_x1 = 0.0; g_y1 = 0.0;
        l_x1 = 0.0; l_y1 = 0.0;
        vout_v = 0.0;
    endtask

    initial clear();

    // Clear at once when reset is asserted
    always @(rst_n)
        if (rst_n !== 1'b1)
            clear();

    always #(STEP_NS) begin
        if (rst_n !== 1'b1) begin
            clear();
        end else begin
            x = iin_a;

            // Follower pole
            follower = IN_B * (x + in_x1) + IN_A * in_y1;
            in_x1 = x;
            in_y1 = follower;

            // Shaper with cancellation
            shaper_on = S_B0 * follower + S_B1 * s_x1 + S_B2 * s_x2 + S_A1 * s_y1 + S_A2 * s_y2;
            s_x2 = s_x1;
            s_x1 = follower;
            s_y2 = s_y1;
            s_y1 = shaper_on;

            // Shaper without cancellation
            shaper_off = OFF_B * (follower + off_x1) + OFF_A * off_y1;
            off_x1 = follower;
            off_y1 = shaper_off;

            // Pick the shaper by VTCD. An unknown VTCD gives NaN, which stays in
            // the later sections until reset, as X would in logic.
            case (vtcd)
                1'b1: shaper = shaper_on;
                1'b0: shaper = shaper_off;
                default: shaper = $bitstoreal(64'h7ff8_0000_0000_0000);
            endcase

            // Gain pole
            gain = G_B * (shaper + g_x1) + G_A * g_y1;
            g_x1 = shaper;
            g_y1 = gain;

            // Load pole
            load = L_B * (gain + l_x1) + L_A * l_y1;
            l_x1 = gain;
            l_y1 = load;

            vout_v = load;
        end
    end

endmodule
