module umasar_sar (
    input  logic       CLK,
    input  logic       PD,
    input  logic       STB,
    input  logic       OUTP,
    input  logic       OUTN,
    input  logic       RDY,
    input  logic       GLOWP,
    input  logic       GLOWN,
    output logic       CLKC,
    output logic [8:0] SWP_T,
    output logic [8:0] SWP_B,
    output logic [8:0] SWP_M,
    output logic [8:0] SWN_T,
    output logic [8:0] SWN_B,
    output logic [8:0] SWN_M,
    output logic [9:0] DOUT,
    output logic       DONE
);

    // bit i is decided by decision 10-i and moves capacitor pair i-1
    logic [9:0] waiting;
    logic [9:0] high;
    logic [9:1] low;
    logic [9:0] pending;
    logic [9:0] code;
    logic       clear_n;
    logic       awake;
    logic       done;
    logic       forced;
    logic       load;
    logic       strobe;
    logic       decided;
    logic       dummy;

    // the gate-low signals rise after CLK falls and fall after it rises, so
    // this clear trails the CLK edge on which DOUT captures a forced code
    assign clear_n = ~PD & GLOWP & GLOWN;

    // register clock
    // STB reaches the 29 register clock pins through one clock buffer, and the comparator
    // clock gate takes its strobe from the same net, so the comparator cannot reset before
    // the strobe has reached every register
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_8 strobe_buffer (.A(STB), .X(strobe));
`else
    assign strobe = STB;
`endif

    // comparator outputs
    // OUTP drives one buffer and OUTN its mirrored dummy, so the comparator sees like
    // loads on both outputs whatever synthesis makes of the gates behind the buffer
`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_2 p_buffer (.A(OUTP), .X(decided));
    (* keep *) sky130_fd_sc_hd__buf_2 n_dummy (.A(OUTN), .X(dummy));
`else
    assign decided = OUTP;
`endif

    // token sequencer
    always_ff @(posedge strobe or negedge clear_n)
        if (!clear_n)
            waiting <= '1;
        else
            waiting <= {1'b0, waiting[9:1]};

    assign pending = waiting & ~{1'b0, waiting[9:1]};
    assign done    = ~waiting[0];

    // decision register
    // one bit is kept twice so that a switch gate never sees one input rise
    // while another falls: within a conversion high and low only rise, M only
    // falls and only one of high and low rises for a bit, so no T or B output
    // can glitch when its pair moves
    always_ff @(posedge strobe or negedge clear_n)
        if (!clear_n) begin
            high <= '0;
            low  <= '0;
        end else begin
            high <= high | (pending & {10{decided}});
            low  <= low | (pending[9:1] & {9{~decided}});
        end

    // bottom-plate switches
    // break-before-make: every T or B gate takes its own side's M net as an input, so T and
    // B can rise only once M has fallen, whatever the gate delays. Every T or B gate also
    // takes the opposite decision, because the register has no defined state at power-up
    // while PD is low and a bit with both halves set must not turn on both references of
    // one plate. Both sides take M through one buffer from the sequencer flop and their own
    // gates, kept as kit cells so that synthesis can neither merge the sides nor give one
    // side a stage more.
`ifdef SYNTHESIS
    for (genvar p = 0; p < 9; p++) begin : sides
        sky130_fd_sc_hd__buf_1 p_middle (.A(waiting[p+1]), .X(SWP_M[p]));
        sky130_fd_sc_hd__buf_1 n_middle (.A(waiting[p+1]), .X(SWN_M[p]));
        sky130_fd_sc_hd__nor3b_1 p_top (.A(SWP_M[p]), .B(high[p+1]), .C_N(low[p+1]), .Y(SWP_T[p]));
        sky130_fd_sc_hd__nor3b_1 p_bottom (.A(SWP_M[p]), .B(low[p+1]), .C_N(high[p+1]), .Y(SWP_B[p]));
        sky130_fd_sc_hd__nor3b_1 n_top (.A(SWN_M[p]), .B(low[p+1]), .C_N(high[p+1]), .Y(SWN_T[p]));
        sky130_fd_sc_hd__nor3b_1 n_bottom (.A(SWN_M[p]), .B(high[p+1]), .C_N(low[p+1]), .Y(SWN_B[p]));
    end
`else
    assign SWP_M = waiting[9:1];
    assign SWP_B = ~SWP_M & high[9:1] & ~low;
    assign SWP_T = ~SWP_M & low & ~high[9:1];
    assign SWN_M = waiting[9:1];
    assign SWN_T = ~SWN_M & high[9:1] & ~low;
    assign SWN_B = ~SWN_M & low & ~high[9:1];
`endif

    // comparator clock
    assign CLKC = ~CLK & GLOWP & GLOWN & ~strobe & ~done & ~PD;

    // DONE rises on the falling edge of the tenth strobe, a comparator reset
    // and a delay after the last bit was stored, so DOUT never samples a
    // changing bit. done itself changes only while the strobe is high, so
    // neither DONE nor load can glitch.
    assign DONE = done & ~strobe;

    // forced finish at the CLK rising edge
    // the pending bit takes OUTP only while the comparator has resolved it
    // (RDY high, STB still low), else it is forced to 1. OUTN is not needed.
    // a strobe racing the edge changes exactly one code bit, so either
    // outcome of that capture is a valid forced code.
    assign forced = ~RDY | STB | decided;
    assign code   = high | (pending & {10{forced}});

    // output register
    assign load = CLK | DONE;

    assign awake = ~PD;

    always_ff @(posedge load or negedge awake)
        if (!awake)
            DOUT <= '0;
        else
            DOUT <= code;

endmodule
