`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// hurvo_test.sv: production test counter of the VCO macro
// ----------------------------------------------------------------------------
// After RST_N rises the CLK50 side waits 26 CLK50 cycles (520 ns, past the 500 ns start-up
// limit), then opens a window of exactly 20 CLK50 cycles (400 ns). The window enable is brought
// into the DIV8 domain through two flip-flops; DIV8 rising edges are counted while the
// synchronised enable is high. The same two-flip-flop delay sits at the window's open and close,
// so the delays cancel and CODE = f0 / 8 x 400 ns = f0 x 50 ns within 1 count (saturating at 255).
// When the synchronised enable has fallen, the DIV8 side raises its done flag, which comes back
// into the CLK50 domain through two flip-flops; CODE is loaded from the (then frozen) count and
// DONE rises.
//
// Resets: RST_N asserts both domains asynchronously; each domain releases synchronously to its
// own clock. DIV8 stops when the VCO is off, so no CLK50-side logic waits on the DIV8 domain's
// reset release or on any DIV8 edge: the timer and window run on CLK50 alone, and if the done
// flag has not come back DONE_TIMEOUT CLK50 cycles after the window closed (DIV8 stopped, or
// slower than about 20 MHz), DONE rises anyway with the count as it stands (0 with no DIV8).

module hurvo_test (
    input  logic       CLK50,
    input  logic       RST_N,
    input  logic       DIV8,
    output logic [7:0] CODE,
    output logic       DONE
);

    localparam int WAIT_CYCLES  = 26;  // RST_N rise to window open, CLK50 cycles (520 ns)
    localparam int WIN_CYCLES   = 20;  // window length, CLK50 cycles (400 ns)
    localparam int DONE_TIMEOUT = 8;   // window close to DONE when DIV8 is stopped
    // The reset synchroniser spends two of the wait cycles: the timer starts one cycle after it
    // releases, so the window opens on the WAIT_CYCLES-th CLK50 rising edge after RST_N rises.
    localparam int T_OPEN  = WAIT_CYCLES - 3;
    localparam int T_CLOSE = T_OPEN + WIN_CYCLES;
    localparam int T_LAST  = T_CLOSE + DONE_TIMEOUT;

    // ---------------- CLK50 domain ----------------
    logic       rst50_q1, rst50_n;  // reset synchroniser (asynchronous assert, synchronous release)
    logic [5:0] timer;              // CLK50 cycles since reset release, saturating at T_LAST
    logic       win_en;             // window enable, high for exactly WIN_CYCLES cycles
    logic       done_s1, done_s2;   // DIV8-domain done flag, synchronised to CLK50

    // ---------------- DIV8 domain ----------------
    logic       rstd_q1, rstd_n;    // reset synchroniser clocked by DIV8
    logic       en_d1, en_d2;       // window enable, synchronised to DIV8
    logic       seen;               // the synchronised enable has been high
    logic       done_d;             // window over in the DIV8 domain: count frozen
    logic [7:0] count;              // DIV8 rising edges in the window, saturating

    always_ff @(posedge CLK50 or negedge RST_N)
        if (!RST_N) {rst50_n, rst50_q1} <= 2'b00;
        else        {rst50_n, rst50_q1} <= {rst50_q1, 1'b1};

    always_ff @(posedge CLK50 or negedge rst50_n)
        if (!rst50_n) begin
            timer  <= '0;
            win_en <= 1'b0;
        end else begin
            if (timer != 6'(T_LAST)) timer <= timer + 6'd1;
            if (timer == 6'(T_OPEN))  win_en <= 1'b1;
            if (timer == 6'(T_CLOSE)) win_en <= 1'b0;
        end

    always_ff @(posedge CLK50 or negedge rst50_n)
        if (!rst50_n) {done_s2, done_s1} <= 2'b00;
        else          {done_s2, done_s1} <= {done_s1, done_d};

    always_ff @(posedge CLK50 or negedge rst50_n)
        if (!rst50_n) begin
            CODE <= '0;
            DONE <= 1'b0;
        end else if (!DONE && (done_s2 || timer == 6'(T_LAST))) begin
            CODE <= count;   // frozen for at least two CLK50 cycles before done_s2 rises
            DONE <= 1'b1;
        end

    always_ff @(posedge DIV8 or negedge RST_N)
        if (!RST_N) {rstd_n, rstd_q1} <= 2'b00;
        else        {rstd_n, rstd_q1} <= {rstd_q1, 1'b1};

    always_ff @(posedge DIV8 or negedge rstd_n)
        if (!rstd_n) begin
            {en_d2, en_d1} <= 2'b00;
            seen   <= 1'b0;
            done_d <= 1'b0;
            count  <= '0;
        end else begin
            {en_d2, en_d1} <= {en_d1, win_en};
            if (en_d2) seen <= 1'b1;
            if (seen && !en_d2) done_d <= 1'b1;
            if (en_d2 && count != 8'hFF) count <= count + 8'd1;
        end

endmodule
