// Pad-ring case for yosys/padring.ys: an inverter between one input pad and one output pad
module padring (
    input  wire data_in,
    output wire data_out
);

    assign data_out = ~data_in;

endmodule
