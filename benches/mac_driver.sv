// The 10 ps precision is one cosimulation tick. A rejected ngspice step can leave Icarus up to a few ps
// ahead, which the shim reports as a time reversal only when it exceeds one tick.
`timescale 1ns/10ps

`ifndef OPERATIONS
`define OPERATIONS 8
`endif

// Ports in the order that d_cosim maps them. Inputs are [clk rst_n decision].
// A vector port is sent most significant bit first. Outputs by position:
//   0 reset, 1 read, 2 charge, 3 share, 4 autozero, 5 column, 6 search,
//   7 dummy, 8 valid, 9 undecided, 10 start, 11 wwl,
//   12-17 dac[5:0], 18-23 code[5:0], 24-31 xbit[7:0], 32-39 xsign[7:0],
//   40-63 wbl[23:0], 64-87 wblb[23:0], 88 step
// No port is wider than 32 bits, because the Icarus shim passes one 32-bit word a port.
module mac_driver (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    output logic        reset,
    output logic        read,
    output logic        charge,
    output logic        share,
    output logic        autozero,
    output logic        column,
    output logic        search,
    output logic        dummy,
    output logic        valid,
    output logic        undecided,
    output logic        start,
    output logic        wwl,
    output logic [5:0]  dac,
    output logic [5:0]  code,
    output logic [7:0]  xbit,
    output logic [7:0]  xsign,
    output logic [23:0] wbl,
    output logic [23:0] wblb,
    output logic        step
);

    localparam int OPERATIONS = `OPERATIONS;
    localparam int FIRST_OPERATION = 4;
    localparam int LAST_EDGE = FIRST_OPERATION + 16 * OPERATIONS;

    // {WBL[23:0], ACT[31:0]} an operation, from measure/vectors.py
    logic [55:0] vectors [OPERATIONS];

    initial begin
        $readmemh(`VECTORS, vectors);
        for (int i = 0; i < OPERATIONS; i++)
            if ($isunknown(vectors[i]))
                $fatal(1, "mac_driver: %s has no operation %0d", `VECTORS, i);
    end

    logic        clock;
    logic        clear_n;
    logic [31:0] act;
    logic [7:0]  elapsed;
    logic [7:0]  offset;
    logic [2:0]  operation;
    logic [3:0]  cycle;
    logic        more;
    logic        write;
    logic [23:0] write_data;
    logic        write_ready;

    // An adc_bridge reads x between its thresholds, and 0 to x to 1 would be
    // two rising edges. Clock and reset therefore keep their last known level.
    // The decision stays raw, so that the controller sees an x that the
    // comparator leaves at the sampling edge.
    always_latch
        if (clk === 1'b0 || clk === 1'b1)
            clock = clk;

    always_latch
        if (rst_n === 1'b0 || rst_n === 1'b1)
            clear_n = rst_n;

    controller column_controller (
        .clk(clock), .rst_n(clear_n), .start, .act, .decision,
        .write, .write_data,
        .reset, .read, .charge, .share, .autozero, .column, .search,
        .step, .dac, .dummy, .xbit, .xsign, .code, .valid, .undecided,
        .write_ready, .wwl, .wbl, .wblb
    );

    // operation and cycle that the next rising edge starts
    assign offset    = elapsed - FIRST_OPERATION;
    assign operation = offset[6:4];
    assign cycle     = offset[3:0];
    assign more      = operation != OPERATIONS - 1;

    // Row 0 is requested before the first START. Each later row is requested
    // in cycle 2 of the operation before, so the controller drives the
    // bitlines in cycle 3 and the word line in cycle 4, while the read sense
    // holds its copy.
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) begin
            elapsed    <= '0;
            start      <= 1'b0;
            act        <= '0;
            write      <= 1'b0;
            write_data <= '0;
        end else begin
            if (elapsed != 8'hff)
                elapsed <= elapsed + 8'd1;

            if (elapsed < FIRST_OPERATION) begin
                case (elapsed)
                    8'd0: begin
                        write      <= 1'b1;
                        write_data <= vectors[0][55:32];
                    end
                    8'd1: write <= 1'b0;
                    8'd2: ;
                    default: begin
                        start <= 1'b1;
                        act   <= vectors[0][31:0];
                    end
                endcase
            end else if (elapsed < LAST_EDGE) begin
                case (cycle)
                    4'd0: start <= 1'b0;
                    4'd2: if (more) begin
                        write      <= 1'b1;
                        write_data <= vectors[operation + 1][55:32];
                    end
                    4'd3: write <= 1'b0;
                    4'd15: if (more) begin
                        start <= 1'b1;
                        act   <= vectors[operation + 1][31:0];
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
