module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] act,
    input  logic        decision,
    input  logic        write,
    input  logic [23:0] write_data,
    output logic        reset,
    output logic        read,
    output logic        charge,
    output logic        share,
    output logic        autozero,
    output logic        column,
    output logic        search,
    output logic        step,
    output logic [5:0]  dac,
    output logic        dummy,
    output logic [7:0]  xbit,
    output logic [7:0]  xsign,
    output logic [5:0]  code,
    output logic        valid,
    output logic        undecided,
    output logic        write_ready,
    output logic        wwl,
    output logic [23:0] wbl,
    output logic [23:0] wblb
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    logic       busy;
    logic [3:0] cycle;
    logic [2:0][7:0] magnitude;
    logic [5:0] sar;
    logic       window;
    logic       column_window;
    logic       column_late;

    logic       launch;
    logic       busy_next;
    logic [3:0] cycle_next;
    logic [5:0] trial;
    logic [5:0] decided;
    logic       unknown_decision;

    logic       writing;
    logic       recover;
    logic       pulse_allowed;

    // START is taken when idle or in cycle 15 only
    assign launch = start && (!busy || cycle == 4'd15);

    always_comb begin
        if (launch) begin
            busy_next  = 1'b1;
            cycle_next = 4'd0;
        end else if (busy && cycle != 4'd15) begin
            busy_next  = 1'b1;
            cycle_next = cycle + 4'd1;
        end else begin
            busy_next  = 1'b0;
            cycle_next = 4'd0;
        end
    end

    // sar bit under test in cycles 9 to 14
    always_comb begin
        trial = 6'b000000;
        if (busy) begin
            case (cycle)
                4'd9:    trial = 6'b100000;
                4'd10:   trial = 6'b010000;
                4'd11:   trial = 6'b001000;
                4'd12:   trial = 6'b000100;
                4'd13:   trial = 6'b000010;
                4'd14:   trial = 6'b000001;
                default: trial = 6'b000000;
            endcase
        end
    end

    // An unknown decision keeps the trial bit and is flagged. Synthesis
    // prunes the last branch because a gate-level decision is 0 or 1.
    always_comb begin
        unknown_decision = 1'b0;
        if (decision == 1'b1) begin
            decided = sar;
        end else if (decision == 1'b0) begin
            decided = sar & ~trial;
        end else begin
            decided = sar;
            unknown_decision = 1'b1;
        end
    end

    // Clock. Every register but cycle[0] sits behind one of the kit's
    // integrated clock gates, which latches its enable while the clock is low
    // and passes the next pulse only if the enable was high before the rising
    // edge. An enable is high in each cycle whose closing edge may change a
    // register of its group, and the registers of a group hold their value at
    // any other pulse they receive. The tree is drawn here rather than by the
    // flow's clock tree synthesis, which puts two buffer levels before and two
    // after each gate and so makes the registers that drive the column too
    // late for its 1 ns. Two root buffers drive the gates. A gate of at most
    // eight registers drives them itself, which is faster than through a leaf
    // buffer and saves the leaf's power; only the activation and word
    // registers, which have a cycle, pass leaf buffers of at most eight
    // registers each. The flow keeps these cells and leaves their nets to the
    // router (flow/clock_cells.tcl, flow/pre_cts.tcl).
    logic clk_root_a, clk_root_b;

    // clk_root_a drives the gates of the groups whose outputs must reach the
    // column within 1 ns (phases, search, write port), four gate pins: buf_2,
    // 0.144 ns at the slow corner against 0.135 ns for a buf_4. clk_root_b
    // drives the others (sequencer, result, activation bits, activation
    // capture, write word), which have a cycle or more, five gate pins and
    // cycle[0]: buf_1. Both load the column's clock buffer less than larger
    // roots would.
    sg13g2_buf_2 clk_root_a_buf (.A(clk), .X(clk_root_a));
    sg13g2_buf_1 clk_root_b_buf (.A(clk), .X(clk_root_b));

    // cycle[0] moves at every edge of an operation and is 0 at every other
    // edge, so its register takes clk_root_b without a gate.

    // cycle[3:1] and busy, which move only when cycle[0] is 1 or START is taken
    logic count_enable, count_clk;
    assign count_enable = launch || (busy && cycle[0]);
    sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(clk_root_b), .GATE(count_enable));

    // unit phases: the edges that end cycles 0 to 7 and the one that ends
    // cycle 15. The gate drives its five registers itself.
    logic phase_enable, phase_clk;
    assign phase_enable = launch || (busy && (cycle <= 4'd7 || cycle == 4'd15));
    sg13g2_lgcp_1 phase_gate (.GCLK(phase_clk), .CLK(clk_root_a), .GATE(phase_enable));

    // search: window, dummy and valid move only at the edges that end
    // cycles 8, 14 and 15, and their gate passes those alone; step, the sar
    // register and undecided have the edges that end cycles 8 to 15.
    logic [1:0] search_enable;
    logic [1:0] search_clk;
    assign search_enable[0] = busy && (cycle == 4'd8 || cycle == 4'd14 || cycle == 4'd15);
    assign search_enable[1] = busy && cycle >= 4'd8;
    sg13g2_lgcp_1 search_gate_0 (.GCLK(search_clk[0]), .CLK(clk_root_a), .GATE(search_enable[0]));
    sg13g2_lgcp_1 search_gate_1 (.GCLK(search_clk[1]), .CLK(clk_root_a), .GATE(search_enable[1]));

    // result: the edge that ends cycle 14
    logic code_enable, code_clk;
    assign code_enable = busy && cycle == 4'd14;
    sg13g2_lgcp_1 code_gate (.GCLK(code_clk), .CLK(clk_root_b), .GATE(code_enable));

    // activation bits and the column switch: the falling edges of cycles 1,
    // 3, 5, 7 and 8, passed by a gate whose enable was high at the rising edge
    // that starts those cycles. Two inverting leaves turn the gated pulse's
    // falling edge into the rising edge of their registers.
    logic unit_enable, unit_gclk;
    logic [1:0] unit_clk;
    assign unit_enable = busy && (cycle == 4'd0 || cycle == 4'd2 || cycle == 4'd4 || cycle == 4'd6 || cycle == 4'd7);
    sg13g2_lgcp_1 unit_gate (.GCLK(unit_gclk), .CLK(clk_root_b), .GATE(unit_enable));
    sg13g2_inv_1 unit_leaf_0 (.A(unit_gclk), .Y(unit_clk[0]));
    sg13g2_inv_1 unit_leaf_1 (.A(unit_gclk), .Y(unit_clk[1]));

    // activation capture: the edge that takes START, one leaf a bit of the
    // activations (signs, then magnitude bits 0 to 2)
    logic act_enable, act_gclk;
    logic [3:0] act_clk;
    assign act_enable = launch;
    sg13g2_lgcp_1 act_gate (.GCLK(act_gclk), .CLK(clk_root_b), .GATE(act_enable));
    sg13g2_buf_2 act_leaf_0 (.A(act_gclk), .X(act_clk[0]));
    sg13g2_buf_2 act_leaf_1 (.A(act_gclk), .X(act_clk[1]));
    sg13g2_buf_2 act_leaf_2 (.A(act_gclk), .X(act_clk[2]));
    sg13g2_buf_2 act_leaf_3 (.A(act_gclk), .X(act_clk[3]));

    // write port sequence: a request, and every edge of a write
    logic port_enable, port_clk;
    assign port_enable = writing || write;
    sg13g2_lgcp_1 port_gate (.GCLK(port_clk), .CLK(clk_root_a), .GATE(port_enable));

    // write word: the edge that takes a request. One gate drives three
    // leaves of eight registers each.
    logic word_enable, word_gclk;
    logic [2:0] word_clk;
    assign word_enable = write && !writing;
    sg13g2_lgcp_1 word_gate (.GCLK(word_gclk), .CLK(clk_root_b), .GATE(word_enable));
    sg13g2_buf_2 word_leaf_0 (.A(word_gclk), .X(word_clk[0]));
    sg13g2_buf_2 word_leaf_1 (.A(word_gclk), .X(word_clk[1]));
    sg13g2_buf_2 word_leaf_2 (.A(word_gclk), .X(word_clk[2]));

    // sequencer
    always_ff @(posedge clk_root_b or negedge rst_n) begin
        if (!rst_n)
            cycle[0] <= 1'b0;
        else
            cycle[0] <= cycle_next[0];
    end

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            cycle[3:1] <= 3'd0;
        end else begin
            busy       <= busy_next;
            cycle[3:1] <= cycle_next[3:1];
        end
    end

    // Phases are registered from the next cycle. The accumulator reset is
    // held while RST_N is low and while the column is idle, so that no unit
    // node floats from power-up or between operations.
    always_ff @(posedge phase_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset    <= 1'b1;
            read     <= 1'b0;
            charge   <= 1'b0;
            share    <= 1'b0;
            autozero <= 1'b0;
        end else begin
            reset    <= !busy_next || cycle_next == 4'd0;
            read     <= busy_next && cycle_next == 4'd1;
            charge   <= busy_next && (cycle_next == 4'd2 || cycle_next == 4'd4 || cycle_next == 4'd6);
            share    <= busy_next && (cycle_next == 4'd3 || cycle_next == 4'd5 || cycle_next == 4'd7);
            autozero <= busy_next && cycle_next <= 4'd7;
        end
    end

    // activation capture
    always_ff @(posedge act_clk[0] or negedge rst_n) begin
        if (!rst_n) begin
            xsign <= '0;
        end else begin
            for (int n = 0; n < 8; n++)
                xsign[n] <= act[4*n+3];
        end
    end

    for (genvar p = 0; p < 3; p++) begin : capture
        always_ff @(posedge act_clk[p+1] or negedge rst_n) begin
            if (!rst_n) begin
                magnitude[p] <= '0;
            end else begin
                for (int n = 0; n < 8; n++)
                    magnitude[p][n] <= act[4*n+p];
            end
        end
    end

    // Activation bits and the column switch move on the falling edge (the
    // rising edge of the inverted gated clock), so that they never change
    // while a charge phase or auto-zero is open.
    // column_late follows column_window at the falling edges of cycles 1, 3,
    // 5, 7 and 8: it rises in cycle 8 and falls in cycle 1 of the next
    // operation, while column_window is low.
    always_ff @(posedge unit_clk[0] or negedge rst_n) begin
        if (!rst_n) begin
            xbit[3:0] <= '0;
        end else begin
            case (cycle)
                4'd1:    xbit[3:0] <= magnitude[0][3:0];
                4'd3:    xbit[3:0] <= magnitude[1][3:0];
                4'd5:    xbit[3:0] <= magnitude[2][3:0];
                4'd7:    xbit[3:0] <= '0;
                default: xbit[3:0] <= xbit[3:0];
            endcase
        end
    end

    always_ff @(posedge unit_clk[1] or negedge rst_n) begin
        if (!rst_n) begin
            xbit[7:4]   <= '0;
            column_late <= 1'b0;
        end else begin
            case (cycle)
                4'd1:    xbit[7:4] <= magnitude[0][7:4];
                4'd3:    xbit[7:4] <= magnitude[1][7:4];
                4'd5:    xbit[7:4] <= magnitude[2][7:4];
                4'd7:    xbit[7:4] <= '0;
                default: xbit[7:4] <= xbit[7:4];
            endcase
            column_late <= column_window;
        end
    end

    // The column window is cycles 8 to 15, decoded from two registers that
    // change together only when it closes, so it cannot glitch high.
    // column rises on the falling edge of cycle 8 and falls with the rising
    // edge of cycle 0.
    assign column_window = busy && cycle[3];
    assign column = column_window && column_late;

    // search window, dummy and valid
    always_ff @(posedge search_clk[0] or negedge rst_n) begin
        if (!rst_n) begin
            window <= 1'b0;
            dummy  <= 1'b0;
            valid  <= 1'b0;
        end else begin
            window <= busy_next && cycle_next >= 4'd9 && cycle_next <= 4'd14;
            dummy  <= busy_next && cycle_next >= 4'd9;
            valid  <= trial[0];
        end
    end

    // step, undecided and the sar register
    always_ff @(posedge search_clk[1] or negedge rst_n) begin
        if (!rst_n) begin
            step      <= 1'b0;
            undecided <= 1'b0;
        end else begin
            // step toggles with every trial word of cycles 9 to 14 and leaves
            // its flop with the dac bits, so the column can time the
            // preamplifier clear from the moment the word reaches it
            if (busy_next && cycle_next >= 4'd9 && cycle_next <= 4'd14)
                step <= !step;
            undecided <= trial != 6'b000000 && unknown_decision;
        end
    end

    always_ff @(posedge search_clk[1] or negedge rst_n) begin
        if (!rst_n) begin
            sar <= MID_CODE;
        end else if (launch) begin
            sar <= MID_CODE;
        end else if (trial != 6'b000000) begin
            sar <= decided | (trial >> 1);
        end else if (!busy || cycle == 4'd15) begin
            sar <= MID_CODE;
        end
    end

    // result
    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= decided;
    end

    assign dac = sar;

    // Write port. The word line is high for one whole cycle, never in cycle 0
    // or 1 of an operation, because the read sense takes its copy in cycle 1.
    // The bitlines carry the word from the cycle before the pulse to the cycle
    // after it, and idle high. A request is taken only while write_ready is
    // high. A write is setup (writing), pulse (writing, wwl) and recover
    // (writing, recover).
    assign write_ready   = !writing;
    assign pulse_allowed = !(busy_next && cycle_next <= 4'd1);

    always_ff @(posedge port_clk or negedge rst_n) begin
        if (!rst_n) begin
            writing <= 1'b0;
            wwl     <= 1'b0;
            recover <= 1'b0;
        end else if (!writing) begin
            writing <= write;
        end else if (recover) begin
            writing <= 1'b0;
            recover <= 1'b0;
        end else if (wwl) begin
            wwl     <= 1'b0;
            recover <= 1'b1;
        end else if (pulse_allowed) begin
            wwl <= 1'b1;
        end
    end

    // The word is registered when a request is taken, and writing is high
    // from that edge to the one that ends the write, so each bitline is a
    // gate of the two: the word and its complement during a write, high
    // otherwise. Neither moves while the word line is high.
    logic [23:0] word;

    for (genvar g = 0; g < 3; g++) begin : word_register
        always_ff @(posedge word_clk[g] or negedge rst_n) begin
            if (!rst_n)
                word[8*g +: 8] <= '1;
            else
                word[8*g +: 8] <= write_data[8*g +: 8];
        end
    end

    assign wbl  = writing ? word : '1;
    assign wblb = writing ? ~word : '1;

    // The column gates the latch clock from clk with this window, so that the
    // decision loop does not pass the clock tree. It changes only after a
    // rising edge, while clk is high.
    assign search = window;

endmodule
