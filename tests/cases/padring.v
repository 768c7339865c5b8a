// Pad-ring case for yosys/padring.ys: input, output and three-state in/out pads around one inverter
module padring (
    input  wire data_in,
    input  wire enable,
    inout  wire data_inout,
    output wire data_out
);

    // A bufif1 primitive rather than a 1'bz assignment, because read_verilog warns on a z constant and the
    // pad-ring check fails on any warning.
    bufif1 driver (data_inout, data_in, enable);

    assign data_out = ~data_inout;

endmodule
