// Real-number model of the whole Bogsel macro: the controller RTL, the core
// model, and the delays of the clock gate and of the output isolation that
// the core model leaves out. The pins are those of the macro.

`timescale 1ns / 1ps

// Defaults are the tt figures of the model bench, as in bogsel_core_model.
module bogsel_model #(
    // macro
    parameter real T_GCLK_NS = 0.2234,  // CLK rising to GCLK rising
    parameter real T_Q_NS    = 0.1488,  // Q_SA to Q through isolation and load, slower edge

    // core, as in bogsel_core_model
    parameter real VDD                 = 1.80,
    parameter real VDDP_OK_V           = 1.7961,
    parameter real TAU_ON_NS           = 0.1148,
    parameter real TAU_OFF_US          = 219.4,
    parameter real T_DETECT_NS         = 0.1074,
    parameter real T_WL_NS             = 1.0715,
    parameter real T_SAE_NS            = 1.2316,
    parameter real T_Q_SA_NS           = 0.5375,
    parameter real I_CELL_UA           = 82.20,
    parameter real C_BL_FF             = 27.6,
    parameter real SPLIT_MIN_MV        = 60.0,
    parameter real T_WL_WRITE_START_NS = 2.2584,
    parameter real T_WL_WRITE_NS       = 1.3233,
    parameter real T_FLIP_NS           = 0.0984,
    parameter real NBL_DIP_MV          = 138.54,
    parameter real T_ACCESS_END_NS     = 3.5819
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        PD,
    output logic [15:0] Q,
    output logic        READY
);

    logic        gclk, gclk_late;
    logic [3:0]  a_r;
    logic [15:0] d_r, q_sa, q_iso;
    logic        we_r, web_r, toggle, sleep, hdr_b, vddp_ok;
    real         vddp, split_mv, dip_mv;

    bogsel_ctrl ctrl (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .PD(PD),
        .Q_SA(q_sa), .VDDP_OK(vddp_ok), .Q(q_iso), .READY(READY),
        .GCLK(gclk), .A_R(a_r), .D_R(d_r), .WE_R(we_r), .WEB_R(web_r), .TOGGLE(toggle),
        .SLEEP(sleep), .HDR_B(hdr_b)
    );

    // clock gate and register delay ahead of the core
    assign #(T_GCLK_NS) gclk_late = gclk;

    bogsel_core_model #(
        .VDD(VDD), .VDDP_OK_V(VDDP_OK_V), .TAU_ON_NS(TAU_ON_NS), .TAU_OFF_US(TAU_OFF_US),
        .T_DETECT_NS(T_DETECT_NS), .T_WL_NS(T_WL_NS), .T_SAE_NS(T_SAE_NS), .T_Q_SA_NS(T_Q_SA_NS),
        .I_CELL_UA(I_CELL_UA), .C_BL_FF(C_BL_FF), .SPLIT_MIN_MV(SPLIT_MIN_MV),
        .T_WL_WRITE_START_NS(T_WL_WRITE_START_NS), .T_WL_WRITE_NS(T_WL_WRITE_NS),
        .T_FLIP_NS(T_FLIP_NS), .NBL_DIP_MV(NBL_DIP_MV), .T_ACCESS_END_NS(T_ACCESS_END_NS)
    ) core (
        .GCLK(gclk_late), .A_R(a_r), .D_R(d_r), .WE_R(we_r), .TOGGLE(toggle), .SLEEP(sleep), .HDR_B(hdr_b),
        .Q_SA(q_sa), .VDDP_OK(vddp_ok), .vddp(vddp), .split_mv(split_mv), .dip_mv(dip_mv)
    );

    assign #(T_Q_NS) Q = q_iso;

endmodule
