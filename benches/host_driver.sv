// The host of the column testbenches alone, for the controller's power deck, whose controller is
// the routed netlist on transistors (benches/controller_power.sp).
//
// The host sequence is taken from benches/mac_driver.sv itself: an unchanged mac_driver runs here
// on the same clock and reset, and its host registers (start, act, write, write_data) are this
// module's outputs, so that the routed controller is driven exactly as the RTL one in the column
// testbenches. The RTL controller inside mac_driver runs too; its outputs go nowhere.
//
// Ports in the order that d_cosim maps them. Inputs are [clk rst_n]. A vector port is sent most
// significant bit first. Outputs by position: 0 start, 1 write, 2-33 act[31:0], 34-57 write_data[23:0].
`timescale 1ns/10ps

module host_driver (
    input  logic        clk,
    input  logic        rst_n,
    output logic        start,
    output logic        write,
    output logic [31:0] act,
    output logic [23:0] write_data
);

    mac_driver host (.clk, .rst_n, .decision(1'b0), .start,
        .reset(), .read(), .charge(), .share(), .autozero(), .column(), .search(), .dummy(),
        .valid(), .undecided(), .wwl(), .dac(), .code(), .xbit(), .xsign(), .wbl(), .wblb(), .step());

    assign write      = host.write;
    assign act        = host.act;
    assign write_data = host.write_data;

endmodule
