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

    typedef enum logic [1:0] {WRITE_IDLE, WRITE_SETUP, WRITE_PULSE, WRITE_RECOVER} write_state_t;
    write_state_t write_state;
    logic         pulse_allowed;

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

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= 4'd0;
        end else begin
            busy  <= busy_next;
            cycle <= cycle_next;
        end
    end

    // Phases are registered from the next cycle. The accumulator reset is
    // held while RST_N is low and while the column is idle, so that no unit
    // node floats from power-up or between operations.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset         <= 1'b1;
            read          <= 1'b0;
            charge        <= 1'b0;
            share         <= 1'b0;
            autozero      <= 1'b0;
            column_window <= 1'b0;
            window        <= 1'b0;
            dummy         <= 1'b0;
        end else begin
            reset         <= !busy_next || cycle_next == 4'd0;
            read          <= busy_next && cycle_next == 4'd1;
            charge        <= busy_next && (cycle_next == 4'd2 || cycle_next == 4'd4 || cycle_next == 4'd6);
            share         <= busy_next && (cycle_next == 4'd3 || cycle_next == 4'd5 || cycle_next == 4'd7);
            autozero      <= busy_next && cycle_next <= 4'd7;
            column_window <= busy_next && cycle_next >= 4'd8;
            window        <= busy_next && cycle_next >= 4'd9 && cycle_next <= 4'd14;
            dummy         <= busy_next && cycle_next >= 4'd9;
        end
    end

    // activation capture
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            xsign     <= '0;
            magnitude <= '0;
        end else if (launch) begin
            for (int n = 0; n < 8; n++) begin
                xsign[n]        <= act[4*n+3];
                magnitude[2][n] <= act[4*n+2];
                magnitude[1][n] <= act[4*n+1];
                magnitude[0][n] <= act[4*n];
            end
        end
    end

    // Activation bits and the column switch move on the falling edge, so
    // that they never change while a charge phase or auto-zero is open.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            xbit <= '0;
        end else if (busy) begin
            case (cycle)
                4'd1:    xbit <= magnitude[0];
                4'd3:    xbit <= magnitude[1];
                4'd5:    xbit <= magnitude[2];
                4'd7:    xbit <= '0;
                default: xbit <= xbit;
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            column_late <= 1'b0;
        else
            column_late <= column_window;
    end

    // column rises on the falling edge of cycle 8 and falls with the rising edge of cycle 0
    assign column = column_window && column_late;

    // sar register and result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sar       <= MID_CODE;
            code      <= '0;
            valid     <= 1'b0;
            undecided <= 1'b0;
        end else begin
            undecided <= 1'b0;
            valid     <= 1'b0;
            if (launch) begin
                sar <= MID_CODE;
            end else if (trial != 6'b000000) begin
                sar       <= decided | (trial >> 1);
                undecided <= unknown_decision;
                if (trial[0]) begin
                    code  <= decided;
                    valid <= 1'b1;
                end
            end else if (!busy || cycle == 4'd15) begin
                sar <= MID_CODE;
            end
        end
    end

    assign dac = sar;

    // Write port. The word line is high for one whole cycle, never in cycle 0
    // or 1 of an operation, because the read sense takes its copy in cycle 1.
    // The bitlines carry the word from the cycle before the pulse to the cycle
    // after it, and idle high. A request is taken only while write_ready is
    // high.
    assign write_ready   = write_state == WRITE_IDLE;
    assign pulse_allowed = !(busy_next && cycle_next <= 4'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_state <= WRITE_IDLE;
            wwl         <= 1'b0;
            wbl         <= '1;
            wblb        <= '1;
        end else begin
            case (write_state)
                WRITE_IDLE:
                    if (write) begin
                        write_state <= WRITE_SETUP;
                        wbl         <= write_data;
                        wblb        <= ~write_data;
                    end
                WRITE_SETUP:
                    if (pulse_allowed) begin
                        write_state <= WRITE_PULSE;
                        wwl         <= 1'b1;
                    end
                WRITE_PULSE: begin
                    write_state <= WRITE_RECOVER;
                    wwl         <= 1'b0;
                end
                default: begin
                    write_state <= WRITE_IDLE;
                    wbl         <= '1;
                    wblb        <= '1;
                end
            endcase
        end
    end

    // The column gates the latch clock from clk with this window, so that the
    // decision loop does not pass the clock tree. It changes only after a
    // rising edge, while clk is high.
    assign search = window;

    // step toggles with every trial word of cycles 9 to 14 and leaves its
    // flop with the dac bits, so the column can time the preamplifier clear
    // from the moment the word reaches it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= 1'b0;
        else if (busy_next && cycle_next >= 4'd9 && cycle_next <= 4'd14)
            step <= !step;
    end

endmodule
