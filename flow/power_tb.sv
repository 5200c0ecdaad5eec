`timescale 1ns/10ps

// Switching activity of the controller for a power estimate: the host
// sequence of the mac testbench (benches/mac_driver.sv, eight operations back
// to back with a write in each) with the clock and reset of benches/mac.sp.
// The comparator is replaced by a seeded random decision, taken in the low
// half of each search cycle, so that the SAR register moves as it would.
// The controller is dumped to POWER_VCD from the rising edge that starts the
// first operation, one cycle before the first read, to the fall of the eighth
// valid, the window over which benches/mac.sp averages its supply power.
module power_tb;

    localparam real PERIOD = 4.0;
    localparam int  RESET_CYCLES = 32;
    localparam int  OPERATIONS = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic decision = 1'b0;

    logic        reset, read, charge, share, autozero, column, search, dummy, valid, undecided, start, wwl, step;
    logic [5:0]  dac, code;
    logic [7:0]  xbit, xsign;
    logic [23:0] wbl, wblb;

    mac_driver driver (.*);

    initial begin
        #(3.0 + PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(6.0 + RESET_CYCLES * PERIOD) rst_n = 1'b1;

    integer seed = 2025;

    always @(negedge clk)
        if (search)
            #1.0 decision = $urandom(seed) % 2;

    initial begin
        @(posedge driver.column_controller.busy);
        $dumpfile(`POWER_VCD);
        $dumpvars(0, driver.column_controller);
        repeat (OPERATIONS) @(negedge valid);
        $display("power window %0.1f ns", $realtime);
        $dumpflush;
        $finish;
    end

    // Outputs 1 ns after each clock edge, so that a run of the routed netlist
    // can be checked against a run of the RTL.
`ifdef POWER_TRACE
    integer trace;
    initial trace = $fopen(`POWER_TRACE, "w");
    always @(clk) begin
        #1.0;
        if (rst_n)
            $fdisplay(trace, "%b %b %b %b %b %b %b %b %b %b %b %b %b %h %h %h %h %h %h",
                      reset, read, charge, share, autozero, column, search, dummy, valid, undecided, wwl, step,
                      start, dac, code, xbit, xsign, wbl, wblb);
    end
`endif

    initial begin
        #(PERIOD * (RESET_CYCLES + 16 * (OPERATIONS + 4)));
        $fatal(1, "power_tb did not finish");
    end

endmodule
