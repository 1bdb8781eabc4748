// Reference model of the nenet_seq wake sequence, for the testbench only

`timescale 1ns / 1ps

module nenet_seq_ref #(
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

    logic first_sample;
    logic awake;
    int   age;

    // Two edges of synchronisation
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_sample <= 1'b0;
            awake        <= 1'b0;
        end else begin
            first_sample <= enable;
            awake        <= first_sample;
        end
    end

    // Edges since awake rose, held once ready is due
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            age <= 0;
        else if (!awake)
            age <= 0;
        else if (age < N_FAST + N_READY)
            age <= age + 1;
    end

    assign bias_on     = awake;
    assign fast_charge = awake && age < N_FAST;
    assign ready       = awake && age == N_FAST + N_READY;

endmodule
