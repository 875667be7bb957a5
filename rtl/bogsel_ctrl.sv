// Controller of the Bogsel macro, on VDD in sky130_fd_sc_hd cells.
// Whether a CLK rising edge starts an access is decided while CLK is low and
// held in a dlclkp clock gate, so idle edges reach neither the input registers
// nor the timing chain. PD sampled high puts the macro to sleep and turns the
// header off, and the first edge that finds PD low and VDDP_OK sampled high on
// the previous falling edge wakes it. The input registers are cleared while the
// macro sleeps with the rail not yet good, so no output is unknown after the
// power-down reset.

module bogsel_ctrl (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        PD,
    input  logic [15:0] Q_SA,
    input  logic        VDDP_OK,
    output logic [15:0] Q,
    output logic        READY,
    output logic        GCLK,
    output logic [3:0]  A_R,
    output logic [15:0] D_R,
    output logic        WE_R,
    output logic        WEB_R,
    output logic        TOGGLE,
    output logic        SLEEP,
    output logic        HDR_B
);

    logic vddp_ok_s;
    logic awake;
    logic enable;

    // VDDP_OK is asynchronous, so it gets half a cycle to resolve here and
    // never reaches the clock-gate enable directly. The clear while the header
    // is off keeps a stopped clock from leaving it stale at 1.
    always_ff @(negedge CLK or posedge HDR_B)
        if (HDR_B)
            vddp_ok_s <= 1'b0;
        else
            vddp_ok_s <= VDDP_OK;

    // PD high for two edges is also the power-on reset
    always_ff @(posedge CLK)
        SLEEP <= PD | (SLEEP & ~vddp_ok_s);

    assign READY = ~SLEEP;
    assign HDR_B = SLEEP & PD;

    // Clock gate
    assign awake  = ~SLEEP | vddp_ok_s;
    assign enable = CE & ~PD & awake;

    // The two-drive gate keeps GCLK's edge near 0.4 ns at ss into six
    // registers' clock pins and the timing chain. The one-drive gate gave
    // about 1.2 ns there with all 22 registers on GCLK, too slow for the
    // chain's start pulse.
    sky130_fd_sc_hd__dlclkp_2 clock_gate (
        .CLK  (CLK),
        .GATE (enable),
        .GCLK (GCLK)
    );

    // The data registers take their own clock, passed on accepted writes only,
    // so that reads do not clock sixteen more registers
    logic gclk_write;

    sky130_fd_sc_hd__dlclkp_1 write_clock_gate (
        .CLK  (CLK),
        .GATE (enable & WE),
        .GCLK (gclk_write)
    );

    // Input registers, loaded on accepted edges only
    //
    // Their reset is released on the CLK falling edge that samples VDDP_OK
    // high, half a cycle before the first access of a wake. A reset released
    // by SLEEP itself would still hold them at that edge.
    // WE is registered twice, true and inverted, so that the timing chain sees
    // when it has settled: exactly one of WE_R and WEB_R is high once both
    // are. Both clear to 0, which the chain reads as not yet settled.
    always_ff @(posedge GCLK or negedge awake)
        if (!awake) begin
            A_R   <= '0;
            WE_R  <= 1'b0;
            WEB_R <= 1'b0;
        end else begin
            A_R   <= A;
            WE_R  <= WE;
            WEB_R <= ~WE;
        end

    always_ff @(posedge gclk_write or negedge awake)
        if (!awake)
            D_R <= '0;
        else
            D_R <= D;

    // Replica of the input registers: a register of the same kind that flips
    // at every accepted edge, so that the timing chain can wait for the
    // registers' real clock-to-output delay before it opens a word line
    always_ff @(posedge GCLK or negedge awake)
        if (!awake)
            TOGGLE <= 1'b0;
        else
            TOGGLE <= ~TOGGLE;

    // Output isolation
    for (genvar i = 0; i < 16; i++) begin : isolation
        sky130_fd_sc_hd__lpflow_inputiso0p_1 gate (
            .A     (Q_SA[i]),
            .SLEEP (SLEEP),
            .X     (Q[i])
        );
    end

endmodule
