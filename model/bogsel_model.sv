// Real-number model of the whole Bogsel macro: the controller RTL, the core
// model, and the delays of the clock gate and of the output isolation that
// the core model leaves out. The pins are those of the macro.

`timescale 1ns / 1ps

module bogsel_model #(
    parameter real T_GCLK_NS = 0.36,   // CLK rising to GCLK rising
    parameter real T_Q_NS    = 0.10    // Q_SA to Q through isolation and load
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
    logic [15:0] d_r, q_sa, q_sa_late, q_iso;
    logic        we_r, sleep, hdr_b, vddp_ok;
    real         vddp, split_mv, dip_mv;

    bogsel_ctrl ctrl (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .PD(PD),
        .Q_SA(q_sa_late), .VDDP_OK(vddp_ok), .Q(q_iso), .READY(READY),
        .GCLK(gclk), .A_R(a_r), .D_R(d_r), .WE_R(we_r), .SLEEP(sleep), .HDR_B(hdr_b)
    );

    // clock gate and register delay ahead of the core
    assign #(T_GCLK_NS) gclk_late = gclk;

    bogsel_core_model core (
        .GCLK(gclk_late), .A_R(a_r), .D_R(d_r), .WE_R(we_r), .SLEEP(sleep), .HDR_B(hdr_b),
        .Q_SA(q_sa), .VDDP_OK(vddp_ok), .vddp(vddp), .split_mv(split_mv), .dip_mv(dip_mv)
    );

    assign q_sa_late = q_sa;
    assign #(T_Q_NS) Q = q_iso;

endmodule
