`timescale 1ns/1ps

// d_cosim fills each vector from its node list most significant bit first
module cal_sar_cosim (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    cal_sar search (
        .clk(inputs[2]),
        .rst_n(inputs[1]),
        .cmp(inputs[0]),
        .code(outputs[8:4]),
        .test(outputs[3]),
        .cmp_test(outputs[2]),
        .en(outputs[1]),
        .done(outputs[0])
    );

endmodule
