`timescale 1ns/1ps

module ctrl_tb;

    localparam real PERIOD = 4.0;
    localparam real VR = 0.4;
    localparam real CW = 64.0 / 21.0;
    localparam real CACC = 3.0 * CW;
    localparam int  SEED = 20250;
    localparam int  RANDOM_OPERATIONS = 300;
    localparam int  ALIGNED_OPERATIONS = 100;
    localparam int  SPREAD_OPERATIONS = 60;
    localparam int  MAX_OPERATIONS = 512;
    localparam int  REPORTED_MISSES = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [31:0] act = '0;
    logic        decision = 1'bx;
    logic        write = 1'b0;
    logic [23:0] write_data = '0;

    logic        reset, read, charge, share, autozero, column, search, step, dummy, valid, undecided;
    logic        write_ready, wwl;
    logic [5:0]  dac, code;
    logic [7:0]  xbit, xsign;
    logic [23:0] wbl, wblb;

    controller dut (.*);

    // latch clock as the column gates it
    wire latch = search && !clk;

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= REPORTED_MISSES)
                $display("miss at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // arithmetic

    function automatic int weight_value(logic [23:0] weights, int n);
        int magnitude = 2 * weights[3*n+1] + weights[3*n];
        return weights[3*n+2] ? -magnitude : magnitude;
    endfunction

    function automatic int act_value(logic [31:0] activations, int n);
        int magnitude = 4 * activations[4*n+2] + 2 * activations[4*n+1] + activations[4*n];
        return activations[4*n+3] ? -magnitude : magnitude;
    endfunction

    function automatic int dot(logic [23:0] weights, logic [31:0] activations);
        int sum = 0;
        for (int n = 0; n < 8; n++)
            sum += weight_value(weights, n) * act_value(activations, n);
        return sum;
    endfunction

    // 32 D / 168 + 1/2 is never an integer (8 D - 42 k - 21 is odd), so floor
    // here gives the same code as any rounding rule.
    function automatic int ideal_code(int d);
        int value = 32 + $rtoi($floor(32.0 * d / 168.0 + 0.5));
        if (value < 0)
            return 0;
        if (value > 63)
            return 63;
        return value;
    endfunction

    // The search in integers, with one bit taken undecided. The column line
    // above VCM is 8 D - 42 (trial - 32) + 21 in 1/42 of an LSB, the last
    // term being the half-LSB dummy.
    function automatic int search_code(int d, int undecided_bit);
        int value = 0;
        int trial_value;
        for (int b = 5; b >= 0; b--) begin
            trial_value = value | (1 << b);
            if (b == undecided_bit || 8 * d - 42 * (trial_value - 32) + 21 > 0)
                value = trial_value;
        end
        return value;
    endfunction

    // weights written as one sign-magnitude nibble a unit, {sign, 0, b1, b0}
    function automatic logic [23:0] weight_bits(logic [31:0] nibbles);
        logic [23:0] bits;
        for (int n = 0; n < 8; n++) begin
            bits[3*n+2] = nibbles[4*n+3];
            bits[3*n+1] = nibbles[4*n+1];
            bits[3*n]   = nibbles[4*n];
        end
        return bits;
    endfunction

    // operation list

    logic [23:0] weight_list [MAX_OPERATIONS];
    logic [23:0] effective_weights [MAX_OPERATIONS];
    logic [31:0] act_list [MAX_OPERATIONS];
    int          undecided_list [MAX_OPERATIONS];
    bit          unknown_is_z [MAX_OPERATIONS];
    bit          idle_after [MAX_OPERATIONS];
    bit          start_held [MAX_OPERATIONS];
    int          write_cycle [MAX_OPERATIONS];
    bit          write_spoiled [MAX_OPERATIONS];
    int          operations = 0;
    integer      seed = SEED;

    task automatic add(input logic [23:0] weights, input logic [31:0] activations);
        weight_list[operations]    = weights;
        act_list[operations]       = activations;
        undecided_list[operations] = -1;
        unknown_is_z[operations]   = 1'b0;
        idle_after[operations]     = 1'b0;
        start_held[operations]     = 1'b0;
        write_cycle[operations]    = 4;
        write_spoiled[operations]  = 1'b0;
        operations++;
    endtask

    task automatic add_corner(input logic [31:0] weight_nibbles, input logic [31:0] activations);
        add(weight_bits(weight_nibbles), activations);
    endtask

    function automatic logic [23:0] random_weights();
        logic [23:0] bits;
        for (int n = 0; n < 8; n++)
            bits[3*n +: 3] = $urandom(seed) % 8;
        return bits;
    endfunction

    // every product of one sign, and with spread set |w| >= 2 and |x| >= 4,
    // to spread D over the whole range
    task automatic add_aligned(input bit spread);
        logic [23:0] weights;
        logic [31:0] activations;
        logic        product_sign;
        weights = random_weights();
        activations = $urandom(seed);
        product_sign = $urandom(seed) % 2;
        for (int n = 0; n < 8; n++) begin
            activations[4*n+3] = weights[3*n+2] ^ product_sign;
            if (spread) begin
                weights[3*n+1] = 1'b1;
                activations[4*n+2] = 1'b1;
            end
        end
        add(weights, activations);
    endtask

    initial begin
        add_corner(32'h33333333, 32'h77777777);  // +168, clamped
        add_corner(32'h33333333, 32'hFFFFFFFF);  // -168
        add_corner(32'hBBBBBBBB, 32'h77777777);  // -168
        add_corner(32'hBBBBBBBB, 32'hFFFFFFFF);  // +168
        add_corner(32'h33333333, 32'h77777776);  // +165
        add_corner(32'h23333333, 32'h77777777);  // +161, lowest 63
        add_corner(32'h33333333, 32'h77777774);  // +159, 62
        add_corner(32'h33333333, 32'hFFFFFFFC);  // -159, 2
        add_corner(32'h23333333, 32'hFFFFFFFF);  // -161, 1
        add_corner(32'h33333333, 32'hFFFFFFFE);  // -165, 1
        add_corner(32'h33333333, 32'hFFFF7777);  // 0, mixed signs
        add_corner(32'h00000000, 32'h00000000);
        add_corner(32'h88888888, 32'h77777777);  // weights of negative zero
        add_corner(32'h33333333, 32'h00000000);
        add_corner(32'h33333333, 32'h00007777);  // +84, 48
        add_corner(32'h33333333, 32'h0000FFFF);  // -84, 16
        add_corner(32'h00000001, 32'h00000001);  // +1
        add_corner(32'h00000002, 32'h00000004);  // +8, just above a half LSB
        add_corner(32'h0000000A, 32'h00000004);  // -8
        add_corner(32'h00000013, 32'h00000014);  // +13, just below a half LSB
        add_corner(32'h0000009B, 32'h00000014);  // -13
        idle_after[operations-1] = 1'b1;
        start_held[1] = 1'b1;

        for (int i = 0; i < RANDOM_OPERATIONS; i++)
            add(random_weights(), $urandom(seed));
        for (int i = 0; i < ALIGNED_OPERATIONS; i++)
            add_aligned(1'b0);
        for (int i = 0; i < SPREAD_OPERATIONS; i++)
            add_aligned(1'b1);

        // unknown decisions, one bit an operation
        for (int b = 5; b >= 0; b--) begin
            add_aligned(1'b0);
            undecided_list[operations-1] = b;
        end
        add_aligned(1'b0);
        undecided_list[operations-1] = 2;
        unknown_is_z[operations-1] = 1'b1;

        // Each operation requests the next weights in its write cycle. A
        // request in cycle 14 or 15 finds the next read started, so it lands
        // one operation late, and the operation after it requests in cycle 4
        // or later, when the port is free again.
        for (int i = 21; i < operations - 1; i++) begin
            write_cycle[i] = 1 + $urandom(seed) % 13;
            write_spoiled[i] = $urandom(seed) % 4 == 0;
        end
        for (int i = 30; i < operations - 2; i += 23) begin
            write_cycle[i] = 14 + i % 2;
            write_spoiled[i] = 1'b0;
            write_cycle[i + 1] = 4 + $urandom(seed) % 10;
        end
        for (int i = 0; i < operations; i++)
            effective_weights[i] = i > 0 && write_cycle[i - 1] >= 14 ? effective_weights[i - 1] : weight_list[i];
    end

    // expected cycle, kept apart from the controller

    bit   expected_busy = 1'b0;
    int   expected_cycle = 0;
    int   current = -1;
    logic [31:0] current_act;
    bit   started = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected_busy = 1'b0;
            expected_cycle = 0;
        end else if (start && (!expected_busy || expected_cycle == 15)) begin
            expected_busy = 1'b1;
            expected_cycle = 0;
            current++;
            current_act = act;
            started = 1'b1;
        end else if (expected_busy && expected_cycle != 15) begin
            expected_cycle++;
        end else begin
            expected_busy = 1'b0;
        end
    end

    function automatic bit in_cycles(int low, int high);
        return expected_busy && expected_cycle >= low && expected_cycle <= high;
    endfunction

    // analog column: units, column line, readout dac

    logic [23:0] array_weights = '0;
    logic [23:0] sensed_weights = '0;
    real         unit_node [8];
    real         dac_node [8];
    logic [5:0]  dac_at_release = 6'b100000;
    logic        dummy_at_release = 1'b0;

    initial
        for (int n = 0; n < 8; n++) begin
            unit_node[n] = 0.0;
            dac_node[n] = 0.0;
        end

    always @(negedge read)
        sensed_weights = array_weights;

    always @(negedge wwl)
        array_weights = wbl;

    always @(posedge clk)
        if (reset)
            for (int n = 0; n < 8; n++) begin
                unit_node[n] = 0.0;
                dac_node[n] = 0.0;
            end

    real dac_level;

    always @(negedge charge)
        for (int n = 0; n < 8; n++) begin
            dac_level = VR * (sensed_weights[3*n] + 2 * sensed_weights[3*n+1]) * xbit[n] / 3.0;
            dac_node[n] = (sensed_weights[3*n+2] ^ xsign[n]) ? -dac_level : dac_level;
        end

    always @(negedge share)
        for (int n = 0; n < 8; n++) begin
            unit_node[n] = (unit_node[n] + dac_node[n]) / 2.0;
            dac_node[n] = 0.0;
        end

    // the column line is held at VCM while auto-zero is high, so charge joined then is lost
    always @(posedge clk or negedge clk)
        if (column && autozero)
            for (int n = 0; n < 8; n++)
                unit_node[n] = 0.0;

    always @(negedge autozero) begin
        dac_at_release = dac;
        dummy_at_release = dummy;
    end

    // column line above VCM, in units of VR Cu over the total capacitance
    function automatic real column_level();
        real level = -2.0 * ($itor(dac) - $itor(dac_at_release)) + ($itor(dummy) - $itor(dummy_at_release));
        if (column && !autozero)
            for (int n = 0; n < 8; n++)
                level += CACC * unit_node[n] / VR;
        return level;
    endfunction

    // comparator: the decision is good from shortly after the latch edge
    // until just after the next rising edge, and unknown otherwise
    int   tested_bit;
    logic answer;

    always @(posedge latch) begin
        tested_bit = 14 - expected_cycle;
        if (tested_bit < 0 || tested_bit > 5)
            tested_bit = 0;
        if (current >= 0 && undecided_list[current] == tested_bit)
            answer = unknown_is_z[current] ? 1'bz : 1'bx;
        else
            answer = column_level() > 0.0;
        #0.3 decision = answer;
        @(posedge clk);
        #0.1;
        check(dac[tested_bit] === (answer === 1'b0 ? 1'b0 : 1'b1),
              $sformatf("operation %0d: dac bit %0d is %b after decision %b", current, tested_bit, dac[tested_bit], answer));
        check(undecided === (answer !== 1'b0 && answer !== 1'b1),
              $sformatf("operation %0d: undecided is %b after decision %b", current, undecided, answer));
        #0.1 decision = 1'bx;
    end

    // cycle table, sampled in each half cycle

    logic [5:0] last_code = '0;
    int         results = 0;
    int         product;
    int         expected;

    function automatic logic [7:0] magnitude_bit(int p);
        logic [7:0] bits;
        for (int n = 0; n < 8; n++)
            bits[n] = current_act[4*n+p];
        return bits;
    endfunction

    function automatic logic [7:0] signs();
        logic [7:0] bits;
        for (int n = 0; n < 8; n++)
            bits[n] = current_act[4*n+3];
        return bits;
    endfunction

    task automatic check_table(input bit low_half);
        logic [7:0] expected_xbit;
        string      where = $sformatf("operation %0d cycle %0d %s half", current, expected_cycle, low_half ? "low" : "high");
        int         bit_cycle = low_half ? expected_cycle + 1 : expected_cycle;

        expected_xbit = '0;
        if (in_cycles(0, 15) && bit_cycle >= 2 && bit_cycle <= 7)
            expected_xbit = magnitude_bit((bit_cycle - 2) / 2);

        check(reset === (in_cycles(0, 0) || !expected_busy), {where, ": reset"});
        check(read === in_cycles(1, 1), {where, ": read"});
        check(charge === (in_cycles(2, 2) || in_cycles(4, 4) || in_cycles(6, 6)), {where, ": charge"});
        check(share === (in_cycles(3, 3) || in_cycles(5, 5) || in_cycles(7, 7)), {where, ": share"});
        check(autozero === in_cycles(0, 7), {where, ": autozero"});
        check(column === (low_half ? in_cycles(8, 15) : in_cycles(9, 15)), {where, ": column"});
        check(search === in_cycles(9, 14), {where, ": search"});
        check(latch === (low_half && in_cycles(9, 14)), {where, ": latch"});
        check(dummy === in_cycles(9, 15), {where, ": dummy"});
        check(valid === in_cycles(15, 15), {where, ": valid"});
        check(xbit === expected_xbit, {where, $sformatf(": xbit %b, expected %b", xbit, expected_xbit)});
        if (in_cycles(0, 15))
            check(xsign === signs(), {where, ": xsign"});
        if (in_cycles(0, 9))
            check(dac === 6'b100000, {where, $sformatf(": dac %b", dac)});
        if (in_cycles(15, 15)) begin
            check(dac === code, {where, ": dac differs from the code"});
        end else begin
            check(code === last_code, {where, ": code changed outside cycle 15"});
            check(!$isunknown(dac), {where, ": dac unknown"});
        end
        check(undecided !== 1'bx && undecided !== 1'bz, {where, ": undecided unknown"});

        check(!(wwl === 1'b1 && in_cycles(0, 1)), {where, ": word line high in cycle 0 or 1"});
        check(wwl === 1'b0 || wwl === 1'b1, {where, ": word line unknown"});
        check(write_ready === 1'b0 || write_ready === 1'b1, {where, ": write_ready unknown"});
        if (write_ready === 1'b1)
            check(wwl === 1'b0 && wbl === '1 && wblb === '1, {where, ": write port not idle while ready"});
        else
            check(wblb === ~wbl, {where, $sformatf(": bitlines %h and %h not complementary in a write", wbl, wblb)});
    endtask

    // step toggles on the edges that start cycles 9 to 14, and only there
    logic step_before = 1'b0;

    always @(posedge clk) begin
        #0.5;
        if (started) begin
            check_table(1'b0);
            check(step === (in_cycles(9, 14) ? !step_before : step_before),
                  $sformatf("operation %0d cycle %0d: step %b after %b", current, expected_cycle, step, step_before));
        end
        step_before = step;
        if (expected_busy && expected_cycle == 15) begin
            product = dot(effective_weights[current], act_list[current]);
            expected = undecided_list[current] < 0 ? ideal_code(product) : search_code(product, undecided_list[current]);
            check(code === expected,
                  $sformatf("operation %0d: D %0d gave code %0d, expected %0d", current, product, code, expected));
            last_code = code;
            results++;
        end
    end

    always @(negedge clk) begin
        #0.5;
        if (started)
            check_table(1'b1);
    end

    // phase overlaps, evaluated once each change has settled

    always @(charge or share or reset or column or autozero) begin
        #0.001;
        if (started) begin
            check(!(charge && share), "charge overlaps share");
            check(!((charge || share) && reset), "charge or share overlaps reset");
            check(!(column && (charge || share || reset || autozero)), "column overlaps a unit phase or auto-zero");
        end
    end

    always @(xbit)
        if (started) begin
            check(charge === 1'b0, "xbit changed while charge is high");
            check(clk === 1'b0 && expected_busy && expected_cycle % 2 == 1 && expected_cycle <= 7,
                  $sformatf("xbit changed outside the falling edge of cycles 1, 3, 5, 7 (cycle %0d)", expected_cycle));
        end

    // column rises only at the falling edge of cycle 8 and falls only at a
    // rising edge; search moves only while clk is high. Each change is seen,
    // a glitch included.

    always @(column)
        if (started) begin
            if (column === 1'b1)
                check(clk === 1'b0 && expected_busy && expected_cycle == 8,
                      $sformatf("column rose outside the falling edge of cycle 8 (cycle %0d)", expected_cycle));
            else
                check(clk === 1'b1, "column fell outside a rising edge");
        end

    always @(search)
        if (started)
            check(clk === 1'b1, "search moved while clk is low");

    // Clock gates: every gated clock of the controller pulses at a rising
    // edge exactly when its enable, derived here from the expected cycle, the
    // inputs and write_ready before that edge, asks for it. The unit gate's
    // pulse carries the falling edge of the same cycle.

    localparam int GATES = 9;

    function automatic string gate_name(int g);
        string names [GATES] = '{"count", "phase", "search 0", "search 1", "code", "unit", "act", "port",
                                 "word"};
        return names[g];
    endfunction

    wire [GATES-1:0] gated_clocks = {dut.word_gclk, dut.port_clk, dut.act_gclk, dut.unit_gclk, dut.code_clk,
                                     dut.search_clk, dut.phase_clk, dut.count_clk};
    int gate_pulses [GATES];
    int gate_counted [GATES];
    int gate_edges = 0;
    logic [GATES-1:0] gate_expected;

    initial
        for (int g = 0; g < GATES; g++) begin
            gate_pulses[g] = 0;
            gate_counted[g] = 0;
        end

    for (genvar g = 0; g < GATES; g++) begin : gate_count
        always @(posedge gated_clocks[g])
            gate_pulses[g]++;
    end

    function automatic bit in_set(int value, int low, int high);
        return value >= low && value <= high;
    endfunction

    bit gate_launch;
    bit gate_busy;
    int gate_cycle;

    always @(negedge clk) begin
        #1.0;
        begin
            gate_launch = start && (!expected_busy || expected_cycle == 15);
            gate_busy = expected_busy;
            gate_cycle = expected_cycle;
            gate_expected[0] = gate_launch || (gate_busy && gate_cycle % 2 == 1);
            gate_expected[1] = gate_launch || (gate_busy && (gate_cycle <= 7 || gate_cycle == 15));
            gate_expected[2] = gate_busy && (gate_cycle == 8 || gate_cycle == 14 || gate_cycle == 15);
            gate_expected[3] = gate_busy && gate_cycle >= 8;
            gate_expected[4] = gate_busy && gate_cycle == 14;
            gate_expected[5] = gate_busy && (gate_cycle == 0 || gate_cycle == 2 || gate_cycle == 4 || gate_cycle == 6 || gate_cycle == 7);
            gate_expected[6] = gate_launch;
            gate_expected[7] = write_ready !== 1'b1 || write === 1'b1;
            // the word gate pulses at the edge that takes a request
            gate_expected[8] = write_ready === 1'b1 && write === 1'b1;
        end
    end

    always @(posedge clk) begin
        #0.5;
        if (started && rst_n === 1'b1) begin
            for (int g = 0; g < GATES; g++) begin
                check(gate_pulses[g] - gate_counted[g] == int'(gate_expected[g]),
                      $sformatf("operation %0d cycle %0d: %0d pulses of the %s clock gate, expected %0d", current,
                                expected_cycle, gate_pulses[g] - gate_counted[g], gate_name(g), gate_expected[g]));
                gate_counted[g] = gate_pulses[g];
            end
            gate_edges++;
        end else begin
            for (int g = 0; g < GATES; g++)
                gate_counted[g] = gate_pulses[g];
        end
    end

    // write requests: one taken an operation, and while it is in progress a
    // spoiling request with the complement, which must be dropped

    logic [23:0] taken_words [$];
    int          taken_edges [$];
    int          rising_edges = 0;
    int          requests = 0;
    int          pulses = 0;
    realtime     word_line_fall = -100.0;
    realtime     bitline_change = -100.0;

    always @(posedge clk) begin
        rising_edges++;
        if (write === 1'b1 && write_ready === 1'b1) begin
            taken_words.push_back(write_data);
            taken_edges.push_back(rising_edges);
        end
    end

    task automatic request(input logic [23:0] word, input bit expect_taken);
        check(write_ready === expect_taken,
              $sformatf("operation %0d cycle %0d: write_ready %b when a request %s taken", current, expected_cycle,
                        write_ready, expect_taken ? "must be" : "can't be"));
        write = 1'b1;
        write_data = word;
        if (expect_taken)
            requests++;
    endtask

    always @(posedge clk) begin
        #0.5;
        if (started) begin
            write = 1'b0;
            write_data = $urandom(seed);
        end
        if (started && expected_busy && current + 1 < operations) begin
            if (expected_cycle == write_cycle[current])
                request(weight_list[current + 1], 1'b1);
            else if (write_spoiled[current] && expected_cycle > write_cycle[current] && expected_cycle <= write_cycle[current] + 2)
                request(~weight_list[current + 1], 1'b0);
        end
    end

    always @(posedge wwl) begin
        pulses++;
        if (taken_words.size() == 0) begin
            check(1'b0, "word line pulse with no request taken");
        end else begin
            check(wbl === taken_words[0],
                  $sformatf("operation %0d: wrote %h, requested %h", current, wbl, taken_words[0]));
            check(rising_edges - taken_edges[0] <= 3,
                  $sformatf("operation %0d: word line %0d edges after the request", current, rising_edges - taken_edges[0]));
            void'(taken_words.pop_front());
            void'(taken_edges.pop_front());
        end
        check($realtime - bitline_change >= PERIOD - 0.01, "bitlines changed less than a cycle before the word line");
    end

    always @(negedge wwl)
        word_line_fall = $realtime;

    always @(wbl or wblb) begin
        bitline_change = $realtime;
        if (started) begin
            check(wwl === 1'b0, "bitlines changed while the word line is high");
            check($realtime - word_line_fall >= PERIOD - 0.01, "bitlines changed less than a cycle after the word line");
        end
    end

    // stimulus

    initial begin
        #0.5 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        @(posedge clk);
        #0.5 request(weight_list[0], 1'b1);
        @(posedge clk);
        #0.1 write = 1'b0;
        repeat (2) @(posedge clk);
        #0.5 start = 1'b1;
        act = act_list[0];

        for (int i = 0; i < operations; i++) begin
            @(posedge clk);
            #0.5 if (!start_held[i]) start = 1'b0;

            // ACT may change from cycle 1
            @(posedge clk);
            #0.5 act = $urandom(seed);

            // START held through cycle 3 must not restart the operation
            repeat (3) @(posedge clk);
            #0.5 start = 1'b0;

            repeat (11) @(posedge clk);
            if (idle_after[i])
                repeat (3) @(posedge clk);
            #0.5 if (i + 1 < operations) begin
                start = 1'b1;
                act = act_list[i + 1];
            end
        end

        repeat (4) @(posedge clk);
        check(results == operations, $sformatf("%0d results for %0d operations", results, operations));
        check(pulses == requests, $sformatf("%0d word line pulses for %0d requests", pulses, requests));
        $display("writes = %0d", pulses);
        for (int g = 0; g < GATES; g++)
            $display("gated clock %s: %0d pulses in %0d edges", gate_name(g), gate_counted[g], gate_edges);
        $display("operations = %0d", operations);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 16 * (MAX_OPERATIONS + 8));
        $fatal(1, "ctrl_tb did not finish");
    end

endmodule
