// lo_fcount with one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

// d_cosim maps its first port to the vector's top bit, so both vectors are listed MSB first:
// inputs  = {ref_clk, rst_n, cnt_start, gate_sel[1], gate_sel[0], div_clk}
// outputs = {count[15:0], cnt_done}
module lo_fcount_cosim (
    input  logic [5:0]  inputs,
    output logic [16:0] outputs
);

    lo_fcount counter (
        .ref_clk   (inputs[5]),
        .rst_n     (inputs[4]),
        .cnt_start (inputs[3]),
        .gate_sel  (inputs[2:1]),
        .div_clk   (inputs[0]),
        .count     (outputs[16:1]),
        .cnt_done  (outputs[0])
    );

endmodule
