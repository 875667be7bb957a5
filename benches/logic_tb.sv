// Self-checking testbench of the controller around the macro model
//
// We own CLK from one thread. Every step sets the request 3 ns after a rising
// edge, runs through the next rising edge and returns 3 ns after it, so the
// 1 ns clock gate of the unit-delay cell models never sees an input move.
// Q and READY are taken 0.5 ns before each edge, as a user would take them.

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 10.0;
    localparam real SETUP  = 3.0;     // request change after a rising edge
    localparam real STROBE = 0.5;     // Q and READY taken before an edge
    localparam int  WAKE_LIMIT = 20;  // edges from PD falling to a served read

    logic        CLK = 1'b0;
    logic        CE = 1'b0, WE = 1'b0, PD = 1'b1;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    wire  [15:0] Q;
    wire         READY;

    bogsel_model dut (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .PD(PD), .Q(Q), .READY(READY)
    );

    // PD falling against the rising edge before it, ns
    real phases [7] = '{3.5, 4.9, 5.1, 7.0, 9.6, 10.4, 12.0};

    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    logic [9:0] unknown_outputs = '0;
    string output_names [10] = '{"Q", "READY", "GCLK", "A_R", "D_R", "WE_R", "WEB_R", "TOGGLE", "SLEEP", "HDR_B"};

    logic [15:0] memory [16];
    logic        armed = 1'b0;

    logic [15:0] q_strobe;
    logic        ready_strobe;
    int          gclk_edges = 0;

    always @(posedge dut.gclk) gclk_edges++;

    // Checks

    // Icarus 13 has given a wrong $isunknown of a concatenation in this
    // testbench, so we take the reduction XOR instead.
    function automatic bit known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("%t FAIL %s", $realtime, what);
        end
    endtask

    // Q and READY are never unknown once the reset is through
    always @(Q or READY)
        if (armed)
            check(known(Q) && known(READY), $sformatf("Q %h READY %b unknown", Q, READY));

    // Every GCLK pulse must be one that the core can serve. SLEEP falls at
    // the edge of the first access of a wake, so this is judged where the
    // core takes the pulse, after the clock-gate delay.
    always @(posedge dut.gclk_late)
        if (armed)
            check(dut.sleep === 1'b0 && dut.vddp_ok === 1'b1,
                  $sformatf("GCLK with SLEEP %b VDDP_OK %b", dut.sleep, dut.vddp_ok));

    // The header is off only while the macro sleeps. HDR_B follows SLEEP
    // through a gate, so it is judged 50 ps after either moves.
    always @(dut.hdr_b or dut.sleep)
        if (armed) begin
            #0.05;
            check(!(dut.hdr_b === 1'b1 && dut.sleep !== 1'b1), "header off while awake");
        end

    // Clock

    // One request, from SETUP after an edge through the next edge
    task automatic step(input logic ce, input logic we, input logic [3:0] a,
                        input logic [15:0] d, input logic pd);
        CE = ce;
        WE = we;
        A = a;
        D = d;
        PD = pd;
        #(PERIOD / 2 - SETUP) CLK = 1'b0;
        #(PERIOD / 2 - STROBE);
        q_strobe = Q;
        ready_strobe = READY;
        #(STROBE) CLK = 1'b1;
        #(SETUP);
    endtask

    // Stopped clock: CLK held at level for a time, then the next step goes on
    task automatic stop_clock(input real ns, input logic level);
        if (!level) begin
            #(PERIOD / 2 - SETUP) CLK = 1'b0;
        end
        #(ns);
    endtask

    // Requests

    function automatic logic [15:0] pattern(input int pass, input int word);
        logic [3:0] w;
        w = word[3:0];
        case (pass % 4)
            0: return {w, ~w, w ^ 4'h5, ~(w ^ 4'ha)};
            1: return ~{w, ~w, w ^ 4'h5, ~(w ^ 4'ha)};
            2: return {~w, w ^ 4'h3, w, w ^ 4'hc} ^ 16'h5a5a;
            default: return {w ^ 4'h9, w, ~w, w ^ 4'h6} ^ 16'ha5a5;
        endcase
    endfunction

    task automatic idle_step(input logic we, input logic [3:0] a, input logic [15:0] d);
        int edges_before;
        logic [3:0] a_r;
        logic [15:0] d_r;
        logic we_r;
        edges_before = gclk_edges;
        a_r = dut.a_r;
        d_r = dut.d_r;
        we_r = dut.we_r;
        step(1'b0, we, a, d, 1'b0);
        check(gclk_edges == edges_before, "GCLK on an idle edge");
        check(dut.a_r === a_r && dut.d_r === d_r && dut.we_r === we_r,
              "input registers moved on an idle edge");
    endtask

    task automatic write_word(input logic [3:0] a, input logic [15:0] d);
        step(1'b1, 1'b1, a, d, 1'b0);
        memory[a] = d;
    endtask

    // A read is served at its edge and judged at the strobe of the next step,
    // which the caller gives as the following request.
    task automatic read_word(input logic [3:0] a);
        step(1'b1, 1'b0, a, 16'hffff ^ {a, a, a, a}, 1'b0);
    endtask

    task automatic expect_q(input logic [15:0] want, input string what);
        check(q_strobe === want, $sformatf("%s: Q %h, want %h", what, q_strobe, want));
    endtask

    task automatic write_all(input int pass);
        for (int word = 0; word < 16; word++)
            write_word(word[3:0], pattern(pass, word));
    endtask

    // Back-to-back reads of every word, in an order set by the stride
    task automatic read_all(input int stride, input string what);
        logic [3:0] word, previous;
        for (int i = 0; i <= 16; i++) begin
            if (i < 16) begin
                word = 4'(stride + i * (2 * stride + 1));
                read_word(word);
            end else begin
                idle_step(1'b1, ~previous, 16'h0f0f);
            end
            if (i > 0) expect_q(memory[previous], $sformatf("%s, word %0d", what, previous));
            previous = word;
        end
    endtask

    // Power-down and wake-up

    task automatic enter_power_down(input logic [3:0] a, input logic [15:0] d);
        int edges_before;
        edges_before = gclk_edges;
        step(1'b1, 1'b1, a, d, 1'b1);
        check(gclk_edges == edges_before, "GCLK at the edge that takes PD");
        step(1'b1, 1'b0, ~a, ~d, 1'b1);
        check(ready_strobe === 1'b0, "READY high after PD was taken");
        expect_q(16'h0000, "Q while asleep");
    endtask

    // PD falls at a phase after a rising edge (3 to 13 ns), or has fallen
    // already where the phase is negative
    task automatic drop_pd(input real phase);
        if (phase >= SETUP)
            fork
                begin
                    #(phase - SETUP);
                    PD = 1'b0;
                end
            join_none
        else
            PD = 1'b0;
    endtask

    // A read of a stored word held from PD falling. The edge that serves it
    // is the last one before Q shows the word. READY must be low at every
    // edge before that one and high at the edge after it.
    task automatic wake_held_read(input real phase, input logic [3:0] a, input string what);
        int served;
        logic ready_before [WAKE_LIMIT + 1];
        check(memory[a] !== 16'h0000, {what, ": the held read needs a word other than 0"});
        served = -1;
        for (int edge_count = 0; edge_count <= WAKE_LIMIT && served < 0; edge_count++) begin
            if (edge_count == 0) drop_pd(phase);
            step(1'b1, 1'b0, a, 16'hc3c3, edge_count == 0 && phase >= SETUP);
            ready_before[edge_count] = ready_strobe;
            if (edge_count > 0 && q_strobe === memory[a]) served = edge_count - 1;
            else expect_q(16'h0000, {what, ": Q before the first read"});
        end
        check(served >= 0, {what, ": no read served"});
        if (served >= 0) begin
            for (int i = 0; i < served; i++)
                check(ready_before[i] === 1'b0,
                      $sformatf("%s: READY high %0d edges before the first read", what, served - i));
            check(ready_before[served + 1] === 1'b1, {what, ": READY low at the edge after the first read"});
        end
        idle_step(1'b1, ~a, 16'h0000);
        expect_q(memory[a], {what, ": Q after the first read"});
        check(ready_strobe === 1'b1, {what, ": READY fell"});
    endtask

    // A write held from PD falling, dropped once READY is seen high
    task automatic wake_held_write(input real phase, input logic [3:0] a, input logic [15:0] d,
                                   input string what);
        int count;
        count = 0;
        drop_pd(phase);
        do begin
            step(1'b1, 1'b1, a, d, count == 0 && phase >= SETUP);
            count++;
        end while (ready_strobe !== 1'b1 && count <= WAKE_LIMIT);
        check(count <= WAKE_LIMIT, {what, ": READY never rose"});
        memory[a] = d;
        idle_step(1'b1, ~a, ~d);
        expect_q(16'h0000, {what, ": Q after wake-up before a read"});
    endtask

    // Sequence

    initial begin : run
        logic [3:0] a;
        logic [15:0] d;
        bit idle_reset;
        idle_reset = $test$plusargs("idle_reset");
        for (int i = 0; i < 16; i++) memory[i] = 'x;

        // Power-down reset: PD high for two edges, every input driven
        CE = !idle_reset;
        WE = !idle_reset;
        A = 4'h9;
        D = 16'h6b2d;
        PD = 1'b1;
        #(PERIOD / 2) CLK = 1'b1;
        #(PERIOD / 2) CLK = 1'b0;
        #(PERIOD / 2) CLK = 1'b1;
        #(SETUP);
        reset_check();
        #(PERIOD / 2 - SETUP) CLK = 1'b0;
        #(PERIOD / 4);
        reset_check();
        #(PERIOD / 4) CLK = 1'b1;
        #(SETUP);
        reset_unknowns = $countones(unknown_outputs);
        armed = 1'b1;
        check(READY === 1'b0, "READY high in the power-down reset");
        check(Q === 16'h0000, "Q not 0 in the power-down reset");

        // First wake-up, nothing requested
        step(1'b0, 1'b1, 4'h3, 16'h1234, 1'b0);
        repeat (WAKE_LIMIT) if (ready_strobe !== 1'b1) step(1'b0, 1'b1, 4'h3, 16'h1234, 1'b0);
        check(ready_strobe === 1'b1, "READY never rose after the reset");
        expect_q(16'h0000, "Q after the reset");

        // Every word written and read back
        write_all(0);
        read_all(0, "read after write_all 0");
        write_all(1);
        read_all(3, "read after write_all 1");

        // Idle edges after a read and after a write, with other A, D and WE
        read_word(4'h5);
        idle_step(1'b1, 4'ha, 16'hffff);
        expect_q(memory[5], "Q held after an idle edge");
        idle_step(1'b0, 4'h6, 16'h0000);
        expect_q(memory[5], "Q held after two idle edges");
        write_word(4'h7, 16'hbeef);
        expect_q(memory[5], "Q held after a write");
        for (int i = 0; i < 4; i++) begin
            idle_step(1'b1, 4'(7 + i), ~16'hbeef);
            expect_q(memory[5], "Q held through idle edges after a write");
        end
        read_all(5, "read after idle edges");

        // Alternating reads and writes of neighbouring words
        for (int i = 0; i < 16; i++) begin
            a = i;
            write_word(a, pattern(2, i));
            read_word(~a);
            if (i > 0) expect_q(memory[a - 4'd1], "Q held after a write");
            read_word(a);
            expect_q(memory[~a], "read after a write");
        end
        idle_step(1'b0, 4'h0, 16'h0000);
        expect_q(memory[15], "last of the alternating reads");

        // PD entry right after a write, then a short power-down
        write_word(4'hc, 16'h0ff0);
        enter_power_down(4'hc, 16'hf00f);
        repeat (3) step(1'b1, 1'b1, 4'h1, 16'hdead, 1'b1);
        wake_held_read(4.0, 4'hc, "short power-down");

        // Wake-up at several PD phases, short and long power-down, with the
        // clock running. After 3 us VDDP is below the rail-good threshold.
        for (int i = 0; i < 7; i++) begin
            real phase;
            phase = phases[i];
            a = 4'(3 * i + 1);
            d = pattern(3, i) ^ 16'(i);
            write_word(a, d);
            enter_power_down(~a, d);
            repeat (2) step(1'b0, 1'b0, 4'h0, 16'h0000, 1'b1);
            wake_held_read(phase, a, $sformatf("short power-down, PD falling %.1f ns after CLK", phase));
            write_word(~a, ~d);
            enter_power_down(a, ~d);
            repeat (300) step(1'b1, 1'b0, 4'h0, 16'h0000, 1'b1);
            check(dut.vddp_ok === 1'b0, "VDDP_OK still high after 3 us of power-down");
            wake_held_read(phase, ~a, $sformatf("long power-down, PD falling %.1f ns after CLK", phase));
            enter_power_down(a, d);
            repeat (300) step(1'b0, 1'b1, a, ~d, 1'b1);
            wake_held_write(phase, a, 16'h9669 ^ d,
                            $sformatf("held write, PD falling %.1f ns after CLK", phase));
        end

        // Stopped clock during power-down. PD falls with CLK stopped low,
        // 0.5 ns or 3 ns before the edge that starts it again, or 200 ns
        // before; then CLK stopped high.
        for (int i = 0; i < 4; i++) begin
            a = 4'(5 * i + 2);
            write_word(a, pattern(1, i) ^ 16'h0180);
            enter_power_down(a, 16'h0000);
            stop_clock(3000.0, i == 3);
            case (i)
                0: wake_held_read(9.5, a, "stopped clock, PD falling 0.5 ns before it restarts");
                1: wake_held_read(7.0, a, "stopped clock, PD falling 3 ns before it restarts");
                2: begin
                    PD = 1'b0;
                    stop_clock(200.0, 1'b0);
                    check(READY === 1'b0, "READY high with CLK stopped");
                    wake_held_read(-1.0, a, "stopped clock, PD falling 200 ns before it restarts");
                end
                default: wake_held_read(8.0, a, "clock stopped high");
            endcase
            read_all(i, "read after a stopped clock");
        end

        // Stopped clock, then edges with PD still high, then a wake-up
        write_word(4'h4, 16'h4444);
        enter_power_down(4'hb, 16'hbbbb);
        stop_clock(3000.0, 1'b0);
        repeat (3) step(1'b1, 1'b0, 4'h4, 16'h0000, 1'b1);
        wake_held_read(6.0, 4'h4, "clock restarted before PD fell");

        // Every word once more, nothing disturbed by the power-downs
        read_all(7, "final read");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    // Controller outputs after the power-down reset
    task automatic reset_check();
        logic [9:0] unknown;
        unknown = {!known(dut.ctrl.Q), !known(dut.ctrl.READY), !known(dut.ctrl.GCLK),
                   !known(dut.ctrl.A_R), !known(dut.ctrl.D_R), !known(dut.ctrl.WE_R),
                   !known(dut.ctrl.WEB_R), !known(dut.ctrl.TOGGLE), !known(dut.ctrl.SLEEP),
                   !known(dut.ctrl.HDR_B)};
        foreach (unknown[bit_index])
            if (unknown[bit_index] && !unknown_outputs[bit_index])
                $display("%t reset: %s unknown", $realtime, output_names[9 - bit_index]);
        unknown_outputs |= unknown;
    endtask

    // A bench that stalls never reaches its figures
    initial begin
        #200000;
        $fatal(1, "logic bench stalled before the end of its sequence");
    end

endmodule
