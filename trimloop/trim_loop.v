`timescale 1ps/1ps

// d_cosim takes one input and one output vector, most significant bit first
module trim_loop (
    input  [3:0] inputs,
    output [8:0] outputs
);

    trim_search search (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .start(inputs[1]),
        .first(inputs[0]),
        .tmode(outputs[8:7]),
        .trim(outputs[6:2]),
        .sdo(outputs[1]),
        .done(outputs[0])
    );

endmodule
