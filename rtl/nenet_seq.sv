// The sequencer wakes the LNA bias when enable rises. enable passes through two
// flops, and bias_on and fast_charge rise together on the second clock edge.
// fast_charge stays high for N_FAST cycles and ready rises N_READY cycles
// after it falls. Whenever the synchronised enable drops, all three outputs
// fall on one edge and the next rise starts the sequence from the beginning.

`timescale 1ns / 1ps

module nenet_seq #(
    parameter int N_FAST  = 3,
    parameter int N_READY = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_on,
    output logic fast_charge,
    output logic ready
);

    localparam int COUNT_MAX   = (N_FAST > N_READY) ? N_FAST : N_READY;
    localparam int COUNT_WIDTH = (COUNT_MAX > 1) ? $clog2(COUNT_MAX) : 1;
    localparam logic [COUNT_WIDTH-1:0] FAST_LAST  = COUNT_WIDTH'(N_FAST - 1);
    localparam logic [COUNT_WIDTH-1:0] READY_LAST = COUNT_WIDTH'(N_READY - 1);

    logic                   gclk;
    logic                   gate;
    logic                   enable_meta;
    logic                   enable_sync;
    logic                   charged;
    logic                   settled;
    logic [COUNT_WIDTH-1:0] count;
    logic                   running;

    // Clock gate
    //
    // The gate opens on the raw enable, so that the synchroniser sees enable
    // move while its own clock is stopped. Because enable is asynchronous, the
    // gate latch can go metastable and pass a runt clock pulse. That is
    // harmless, since in both idle states every flop except enable_meta already
    // holds its next value.
    assign gate = !((!enable && !enable_meta && !enable_sync && !charged) ||
                    (enable && enable_meta && enable_sync && settled));

    nenet_clkgate clock_gate (
        .clk (clk),
        .gate(gate),
        .gclk(gclk)
    );

    // Enable synchroniser
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // Phase counter
    //
    // charged is cleared only while enable_sync is already low, and settled
    // on the same edge that enable_sync falls. Each output below is then an
    // AND of two flops that never move in opposite directions on one edge, so
    // none of them can glitch.
    assign running = enable_meta && enable_sync;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            charged <= 1'b0;
            settled <= 1'b0;
        end else begin
            if (!enable_sync)
                charged <= 1'b0;
            else if (running && !charged && count == FAST_LAST)
                charged <= 1'b1;

            if (!enable_meta)
                settled <= 1'b0;
            else if (running && charged && !settled && count == READY_LAST)
                settled <= 1'b1;

            if (!running || settled)
                count <= '0;
            else if (!charged && count == FAST_LAST)
                count <= '0;
            else if (charged && count == READY_LAST)
                count <= '0;
            else
                count <= count + 1'b1;
        end
    end

    // Outputs
    assign bias_on     = enable_sync;
    assign fast_charge = enable_sync && !charged;
    assign ready       = enable_sync && settled;

endmodule


// Latch-based clock gate. Synthesis for the PDK defines NENET_SKY130 and gets
// the library's integrated clock gate, which has the same function.
module nenet_clkgate (
    input  logic clk,
    input  logic gate,
    output logic gclk
);

`ifdef NENET_SKY130
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK (clk),
        .GATE(gate),
        .GCLK(gclk)
    );
`else
    logic gate_latched;

    always_latch begin
        if (!clk)
            gate_latched <= gate;
    end

    assign gclk = clk && gate_latched;
`endif

endmodule
