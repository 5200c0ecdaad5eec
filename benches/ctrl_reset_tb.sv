`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam real PERIOD = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [31:0] act = 32'h5A5A_C3C3;
    logic        decision = 1'b0;
    logic        write = 1'b0;
    logic [23:0] write_data = 24'h5A_C3_96;

    logic        reset, read, charge, share, autozero, column, search, step, dummy, valid, undecided;
    logic        write_ready, wwl;
    logic [5:0]  dac, code;
    logic [7:0]  xbit, xsign;
    logic [23:0] wbl, wblb;

    controller dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // one flag an output bit, set when that bit is ever seen as x or z
    localparam int OUTPUT_BITS = 89;

    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    int          samples = 0;

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        logic [OUTPUT_BITS-1:0] flags;
        outputs = {write_ready, wwl, wbl, wblb,
                   reset, read, charge, share, autozero, column, search, step, dummy, valid, undecided,
                   dac, code, xbit, xsign};
        for (int i = 0; i < OUTPUT_BITS; i++)
            flags[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
        return flags;
    endfunction

    function automatic string bit_name(int i);
        string singles [11] = '{"undecided", "valid", "dummy", "step", "search", "column",
                                "autozero", "share", "charge", "read", "reset"};
        if (i < 8)
            return $sformatf("xsign[%0d]", i);
        if (i < 16)
            return $sformatf("xbit[%0d]", i - 8);
        if (i < 22)
            return $sformatf("code[%0d]", i - 16);
        if (i < 28)
            return $sformatf("dac[%0d]", i - 22);
        if (i < 39)
            return singles[i - 28];
        if (i < 63)
            return $sformatf("wblb[%0d]", i - 39);
        if (i < 87)
            return $sformatf("wbl[%0d]", i - 63);
        return i == 87 ? "wwl" : "write_ready";
    endfunction

    task automatic sample();
        seen_unknown |= unknown_bits();
        samples++;
    endtask

    // Outputs are taken only after reset is asserted. Before that the
    // registers hold x, which is the state the reset must clear.
    initial begin
        #1 rst_n = 1'b0;
        #0.1 sample();
        repeat (3) begin
            @(posedge clk) #0.1 sample();
            @(negedge clk) #0.1 sample();
        end
        #1 rst_n = 1'b1;

        repeat (4) begin
            @(posedge clk) #0.1 sample();
            @(negedge clk) #0.1 sample();
        end

        // one operation with known inputs, and a write in it
        #0.5 start = 1'b1;
        @(posedge clk) #0.1 sample();
        start = 1'b0;
        write = 1'b1;
        @(posedge clk) #0.1 sample();
        write = 1'b0;
        repeat (20) begin
            @(negedge clk) #0.1 sample();
            decision = ~decision;
            @(posedge clk) #0.1 sample();
        end

        for (int i = 0; i < OUTPUT_BITS; i++)
            if (seen_unknown[i])
                $display("unknown after reset: %s", bit_name(i));
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
