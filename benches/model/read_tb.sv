// Model bench in Icarus: the read of row 15 after row 0 of benches/model/read.vec,
// then a wake-up after 1 us of power-down as in the wake bench. Writes the pins
// as a waveform table for scripts/check_q.tcl and scripts/wake.tcl.

`timescale 1ns / 1ps

// The model bench passes every parameter of the corner with -P
module model_read_tb #(
    parameter real VDD                 = 1.80,
    parameter real T_GCLK_NS           = 0.3609,
    parameter real T_Q_NS              = 0.1271,
    parameter real VDDP_OK_V           = 1.7986,
    parameter real TAU_ON_NS           = 0.2034,
    parameter real TAU_OFF_US          = 311.2,
    parameter real T_DETECT_NS         = 0.3253,
    parameter real T_WL_NS             = 0.7871,
    parameter real T_SAE_NS            = 1.0264,
    parameter real T_Q_SA_NS           = 0.6803,
    parameter real I_CELL_UA           = 94.58,
    parameter real C_BL_FF             = 27.6,
    parameter real T_WL_WRITE_START_NS = 1.3508,
    parameter real T_WL_WRITE_NS       = 1.949,
    parameter real T_FLIP_NS           = 0.0992,
    parameter real NBL_DIP_MV          = 172.03,
    parameter real T_ACCESS_END_NS     = 3.2997
);

    logic        clk = 0, ce = 0, we = 0, pd = 1;
    logic [3:0]  a = 0;
    logic [15:0] d = 0;
    logic [15:0] q;
    logic        ready;

    bogsel_model #(
        .VDD(VDD), .T_GCLK_NS(T_GCLK_NS), .T_Q_NS(T_Q_NS), .VDDP_OK_V(VDDP_OK_V),
        .TAU_ON_NS(TAU_ON_NS), .TAU_OFF_US(TAU_OFF_US), .T_DETECT_NS(T_DETECT_NS),
        .T_WL_NS(T_WL_NS), .T_SAE_NS(T_SAE_NS), .T_Q_SA_NS(T_Q_SA_NS), .I_CELL_UA(I_CELL_UA),
        .C_BL_FF(C_BL_FF), .T_WL_WRITE_START_NS(T_WL_WRITE_START_NS),
        .T_WL_WRITE_NS(T_WL_WRITE_NS), .T_FLIP_NS(T_FLIP_NS), .NBL_DIP_MV(NBL_DIP_MV),
        .T_ACCESS_END_NS(T_ACCESS_END_NS)
    ) dut (
        .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .PD(pd), .Q(q), .READY(ready)
    );

    // waveform table
    integer file;
    string  previous = "";

    // The table holds levels only, so an unknown Q would read as 0 there.
    // Samples with Q or READY unknown after the reset are counted instead.
    logic checking = 0;
    int   unknown_samples = 0;

    function automatic string levels();
        string text;
        text = $sformatf("%e %e %e %e", clk === 1'b1 ? VDD : 0.0, pd === 1'b1 ? VDD : 0.0,
                         ready === 1'b1 ? VDD : 0.0, dut.vddp);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            text = {text, $sformatf(" %e", q[bit_index] === 1'b1 ? VDD : 0.0)};
        return text;
    endfunction

    // A step is written as two rows at one time, so that it crosses there
    task automatic sample();
        string now_levels;
        if (checking && ((^q) === 1'bx || (ready !== 1'b0 && ready !== 1'b1))) unknown_samples++;
        now_levels = levels();
        if (previous != "" && now_levels != previous)
            $fwrite(file, "%e %s\n", $realtime * 1e-9, previous);
        $fwrite(file, "%e %s\n", $realtime * 1e-9, now_levels);
        previous = now_levels;
    endtask

    always @(clk or pd or ready or q) #0 sample();
    always #0.5 sample();

    task automatic edge_cycle(input logic next_pd, input logic next_ce, input logic next_we,
                              input logic [3:0] next_a);
        #5 clk = 1;
        #5 clk = 0;
        pd = next_pd;
        ce = next_ce;
        we = next_we;
        a = next_a;
    endtask

    string path;
    initial begin
        if (!$value$plusargs("waves=%s", path)) path = "model_waves.txt";
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fwrite(file, "time v(clk) v(pd) v(ready) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)");
        $fwrite(file, " v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)\n");

        // presets of read.vec
        for (int row = 0; row < 15; row++) dut.core.cells[row] = 16'hff00;
        dut.core.cells[15] = 16'h00ff;

        // reset with PD high for two edges, PD falling 3 ns before the third
        edge_cycle(1, 0, 0, 0);
        edge_cycle(1, 0, 0, 0);
        checking = 1;
        #2 pd = 0;
        #3 clk = 1;
        #5 clk = 0;
        edge_cycle(0, 1, 0, 0);

        // read of row 0, then the timed read of row 15
        edge_cycle(0, 1, 0, 15);
        edge_cycle(1, 0, 0, 0);

        // power-down for two edges, the clock stopped for 1 us, and PD falling
        // 0.5 ns before the first edge, with reads of row 15
        edge_cycle(1, 0, 0, 0);
        edge_cycle(1, 0, 0, 0);
        #1000 ce = 1;
        a = 15;
        #4.5 pd = 0;
        #0.5 clk = 1;
        #5 clk = 0;
        repeat (3) edge_cycle(0, 1, 0, 15);
        #10 sample();
        $fclose(file);
        $display("unknown_samples = %0d", unknown_samples);
        $finish;
    end

endmodule
