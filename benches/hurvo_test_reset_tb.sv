`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// hurvo_test_reset_tb.sv: the counter's reset test and code check in Icarus
// ----------------------------------------------------------------------------
// Compiled with iverilog -g2012.
// Each case is its own hurvo_test, from power-up (every flip-flop unknown), with its own RST_N and
// DIV8: RST_N asserted at time 0 or at odd times later, once or twice, with DIV8 running, stopped
// from time 0, starting late or stopping while the reset is held. From the first assertion of RST_N
// to the end of the case, every output bit (CODE[7:0], DONE) is sampled each 0.25 ns and on every
// change; a bit seen unknown (X or Z) counts once in that case. At the case's end DONE must be high
// and CODE within 1 count of the expected code: f0 x 50 ns = 400 ns / DIV8's period, saturating
// at 255, for a DIV8 that ran through the last window; 0 for a DIV8 stopped through it.
//
// Prints one comment line a case and, at the end, `reset_unknown = N` (unknown output bits, all
// cases) and `code_failures = N` (cases whose DONE or CODE is wrong), read by benches/logic.py.

module hurvo_test_reset_case #(
    parameter        NAME       = "case",
    parameter real   T_RST1     = 0.0,     // first RST_N assertion (ns); 0: low from time 0
    parameter real   T_REL1     = 100.0,   // its release (ns)
    parameter real   T_RST2     = -1.0,    // second assertion (ns); < 0: none
    parameter real   T_REL2     = -1.0,    // its release (ns)
    parameter real   P_DIV8     = 3.2787,  // DIV8 period (ns): 8 / f0; 0: DIV8 never toggles
    parameter real   T_DIV8_ON  = 0.0,     // DIV8 starts toggling (ns)
    parameter real   T_DIV8_OFF = -1.0,    // DIV8 stops, resting low (ns); < 0: never
    parameter real   T_END      = 1800.0,  // end of the case (ns)
    parameter int    EXPECT     = -1       // -1: min(255, 400 / P_DIV8); else this code
) (
    output int unknown_bits,
    output int code_fail
);
    logic       clk50 = 1'b0;
    logic       rst_n;
    logic       div8 = 1'b0;
    logic [7:0] code;
    logic       done;
    logic [8:0] seen_unknown = '0;   // per output bit: seen X or Z after the first assertion
    bit         checking = 1'b0;

    hurvo_test dut (.CLK50(clk50), .RST_N(rst_n), .DIV8(div8), .CODE(code), .DONE(done));

    // 50 MHz tester clock, first rising edge at 5 ns
    initial begin
        #5.0;
        forever begin
            clk50 = 1'b1;
            #10.0 clk50 = 1'b0;
            #10.0;
        end
    end

    // RST_N: low from time 0, or high until T_RST1; then an optional second pulse
    initial begin
        if (T_RST1 <= 0.0) rst_n = 1'b0;
        else begin
            rst_n = 1'b1;
            #(T_RST1) rst_n = 1'b0;
        end
        #(T_REL1 - T_RST1) rst_n = 1'b1;
        if (T_RST2 >= 0.0) begin
            #(T_RST2 - T_REL1) rst_n = 1'b0;
            #(T_REL2 - T_RST2) rst_n = 1'b1;
        end
    end

    // DIV8: the model's divided clock, resting low while the VCO is stopped
    initial begin
        if (P_DIV8 > 0.0) begin
            #(T_DIV8_ON);
            forever begin
                #(P_DIV8 / 2.0) div8 = ~div8;
                if (T_DIV8_OFF >= 0.0 && $realtime >= T_DIV8_OFF && div8 == 1'b0) break;
            end
        end
    end

    // unknown outputs: from the first assertion of RST_N on, sampled and on every change
    initial begin
        #(T_RST1 > 0.0 ? T_RST1 : 0.0);
        #0.001 checking = 1'b1;
        forever begin
            seen_unknown |= {$isunknown(done), $isunknown(code[7]), $isunknown(code[6]),
                             $isunknown(code[5]), $isunknown(code[4]), $isunknown(code[3]),
                             $isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0])};
            #0.25;
        end
    end
    always @(code, done)
        if (checking) #0 seen_unknown |= {$isunknown(done), $isunknown(code[7]), $isunknown(code[6]),
                                          $isunknown(code[5]), $isunknown(code[4]), $isunknown(code[3]),
                                          $isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0])};

    // the case's verdict at its end
    real expected;
    initial begin
        unknown_bits = 0;
        code_fail = 0;
        expected = (EXPECT >= 0) ? EXPECT : ((400.0 / P_DIV8 > 255.0) ? 255.0 : 400.0 / P_DIV8);
        #(T_END);
        unknown_bits = $countones(seen_unknown);
        if (done !== 1'b1 || $isunknown(code)) code_fail = 1;
        else if (code - expected > 1.0 || expected - code > 1.0) code_fail = 1;
        $display("# reset/code case %0s: expected DONE 1, CODE %0.2f; got DONE %b, CODE %0d; unknown output bits %0d (mask %b)%0s",
                 NAME, expected, done, code, unknown_bits, seen_unknown, code_fail ? "; FAIL" : "");
    end
endmodule

module hurvo_test_reset_tb;
    localparam int N = 19;
    int unk[N];
    int fail[N];

    // reset asserted from time 0: DIV8 running, stopped from time 0
    hurvo_test_reset_case #(.NAME("rst_from_0_div8_running"), .T_RST1(0), .T_REL1(100))
        c0 (unk[0], fail[0]);
    hurvo_test_reset_case #(.NAME("rst_from_0_div8_stopped"), .T_RST1(0), .T_REL1(100), .P_DIV8(0), .EXPECT(0))
        c1 (unk[1], fail[1]);
    // reset first asserted at odd times after power-up (the flip-flops unknown until then)
    hurvo_test_reset_case #(.NAME("rst_at_37p3_div8_running"), .T_RST1(37.3), .T_REL1(161.7))
        c2 (unk[2], fail[2]);
    hurvo_test_reset_case #(.NAME("rst_at_53p9_div8_stopped"), .T_RST1(53.9), .T_REL1(80.2), .P_DIV8(0), .EXPECT(0))
        c3 (unk[3], fail[3]);
    hurvo_test_reset_case #(.NAME("rst_at_0p7_div8_from_0p2"), .T_RST1(0.7), .T_REL1(20.0), .T_DIV8_ON(0.2), .P_DIV8(3.1))
        c4 (unk[4], fail[4]);
    // a second reset in mid-window, after DONE, and a pulse shorter than a CLK50 cycle
    hurvo_test_reset_case #(.NAME("rst_again_mid_window"), .T_RST1(3.1), .T_REL1(40.0), .T_RST2(702.37), .T_REL2(755.0),
                            .P_DIV8(3.5), .T_END(2000))
        c5 (unk[5], fail[5]);
    hurvo_test_reset_case #(.NAME("rst_again_after_done"), .T_RST1(2.0), .T_REL1(30.0), .T_RST2(1300.3), .T_REL2(1400.0),
                            .P_DIV8(3.2), .T_END(2700))
        c6 (unk[6], fail[6]);
    hurvo_test_reset_case #(.NAME("rst_pulse_2ns_mid_window"), .T_RST1(1.0), .T_REL1(20.0), .T_RST2(733.3), .T_REL2(735.3),
                            .P_DIV8(3.2787), .T_END(2000))
        c7 (unk[7], fail[7]);
    // DIV8 stops or starts around the reset
    hurvo_test_reset_case #(.NAME("div8_stops_in_window_then_rst"), .T_RST1(1.0), .T_REL1(20.0), .T_RST2(1100.7),
                            .T_REL2(1200.0), .T_DIV8_OFF(700.0), .T_END(2500), .EXPECT(0))
        c8 (unk[8], fail[8]);
    hurvo_test_reset_case #(.NAME("div8_stops_while_rst_held"), .T_RST1(1.0), .T_REL1(20.0), .T_RST2(500.5),
                            .T_REL2(600.0), .T_DIV8_OFF(520.0), .T_END(1900), .EXPECT(0))
        c9 (unk[9], fail[9]);
    hurvo_test_reset_case #(.NAME("div8_starts_after_release"), .T_RST1(1.0), .T_REL1(20.0), .T_DIV8_ON(400.0))
        c10 (unk[10], fail[10]);
    hurvo_test_reset_case #(.NAME("div8_starts_while_rst_held_from_0"), .T_RST1(0), .T_REL1(250.0), .T_DIV8_ON(131.1))
        c11 (unk[11], fail[11]);
    // the code check: RTL clocks across the band and near saturation (f0 = 8 / P_DIV8)
    hurvo_test_reset_case #(.NAME("code_2200MHz"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 2.200))
        c12 (unk[12], fail[12]);
    hurvo_test_reset_case #(.NAME("code_2400MHz"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 2.400), .T_DIV8_ON(0.37))
        c13 (unk[13], fail[13]);
    hurvo_test_reset_case #(.NAME("code_2497MHz"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 2.497), .T_DIV8_ON(1.11))
        c14 (unk[14], fail[14]);
    hurvo_test_reset_case #(.NAME("code_2650MHz"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 2.650), .T_DIV8_ON(0.93))
        c15 (unk[15], fail[15]);
    hurvo_test_reset_case #(.NAME("code_5000MHz"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 5.000), .T_DIV8_ON(0.51))
        c16 (unk[16], fail[16]);
    hurvo_test_reset_case #(.NAME("code_5090MHz"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 5.090), .T_DIV8_ON(0.23))
        c17 (unk[17], fail[17]);
    hurvo_test_reset_case #(.NAME("code_5300MHz_saturates"), .T_RST1(1.0), .T_REL1(20.0), .P_DIV8(8.0 / 5.300), .T_DIV8_ON(0.77))
        c18 (unk[18], fail[18]);

    int total_unknown, total_fail;
    initial begin
        #2800;
        total_unknown = 0;
        total_fail = 0;
        for (int i = 0; i < N; i++) begin
            total_unknown += unk[i];
            total_fail += fail[i];
        end
        $display("reset_cases = %0d", N);
        $display("reset_unknown = %0d", total_unknown);
        $display("code_failures = %0d", total_fail);
        $finish;
    end
endmodule
