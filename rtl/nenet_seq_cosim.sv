// Vector-port wrapper of nenet_seq for ngspice d_cosim.

`timescale 1ns / 1ps

module nenet_seq_cosim #(
    parameter int N_FAST  = 3,
    parameter int N_READY = 3
) (
    input  logic [2:0] in,
    output logic [2:0] out
);

    nenet_seq #(
        .N_FAST (N_FAST),
        .N_READY(N_READY)
    ) sequencer (
        .clk        (in[2]),
        .rst_n      (in[1]),
        .enable     (in[0]),
        .bias_on    (out[2]),
        .fast_charge(out[1]),
        .ready      (out[0])
    );

    // The testbench reads the compiled counts from this line.
    initial $display("nenet_seq_cosim N_FAST=%0d N_READY=%0d", N_FAST, N_READY);

endmodule
