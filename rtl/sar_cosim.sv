// -----------------------------------------------------------------------------
// sar_cosim.sv    search wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One vector each way keeps the port order fixed. The leftmost bit is the
// first node of each list on the d_cosim instance.

module sar_cosim (
    input  logic [3:0]  inputs,     // clk en ready cmp
    output logic [12:0] outputs     // code[5:0] done strobe rst az cal yrel hprel
);

    sar search (
        .clk    (inputs[3]),
        .en     (inputs[2]),
        .ready  (inputs[1]),
        .cmp    (inputs[0]),
        .code   (outputs[12:7]),
        .done   (outputs[6]),
        .strobe (outputs[5]),
        .rst    (outputs[4]),
        .az     (outputs[3]),
        .cal    (outputs[2]),
        .yrel   (outputs[1]),
        .hprel  (outputs[0])
    );

endmodule
