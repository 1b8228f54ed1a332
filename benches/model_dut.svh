// divtail model under test

    parameter real A          = 5.0;
    parameter real RM_OHM     = 78.8e3;
    parameter real TAU_IN_S   = 2.2e-9;
    parameter real TAU_S_S    = 36.1e-9;
    parameter real Q          = 0.52;
    parameter real TAU_TC_S   = 211e-9;
    parameter real TAU_G_S    = 19.9e-9;
    parameter real TAU_L_S    = 5e-9;
    parameter real RM_OFF_OHM = 270e3;
    parameter real TAU_OFF_S  = 20e-9;
    parameter real DT_S       = 50e-12;

    logic rst_n;
    logic vtcd;
    real iin_a;
    real vout_v;

    divtail_channel #(
        .A(A), .RM_OHM(RM_OHM), .TAU_IN_S(TAU_IN_S), .TAU_S_S(TAU_S_S), .Q(Q),
        .TAU_TC_S(TAU_TC_S), .TAU_G_S(TAU_G_S), .TAU_L_S(TAU_L_S),
        .RM_OFF_OHM(RM_OFF_OHM), .TAU_OFF_S(TAU_OFF_S), .DT_S(DT_S)
    ) dut (
        .rst_n(rst_n), .vtcd(vtcd), .iin_a(iin_a), .vout_v(vout_v)
    );
