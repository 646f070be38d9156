// ---------------------------------------------------------------------------
// fiedux_tb.sv : self-checking testbench of the trim logic
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module fiedux_tb;

    localparam int  COLUMNS    = 16;
    localparam int  AMPLIFIERS = 32;
    localparam int  WORDS      = 10;

    localparam real LEAD        = 1.0;     // ns, pins set before each rising edge
    localparam real NORMAL_HIGH = 2.0;     // ns, 4.0 ns period on both ports
    localparam real NORMAL_LOW  = 2.0;
    localparam real TEST_HIGH   = 4.0;     // ns, test-mode CLKB, 8.0 ns period
    localparam real TEST_LOW    = 4.0;
    localparam real STROBE      = 3.0;     // ns after the edge, DOUTB read in TM
    localparam real TOLERANCE   = 0.001;   // ns, access time against the equation

    // Known answers at code 0, worked out from the equation and this bench's parameters
    localparam real ACCESS_A0_RISE = 2.136205;   // port A column 0 reading 1
    localparam real ACCESS_B4_FALL = 2.089294;   // port B column 4 reading 0

    // ---------------------------------------------------------------------------
    // Macro
    // ---------------------------------------------------------------------------
    logic        clka = 1'b0, ena = 1'b0, wea = 1'b0;
    logic [3:0]  addra = '0;
    logic [15:0] dina = '0;
    logic        clkb = 1'b0, enb = 1'b0, web = 1'b0;
    logic [3:0]  addrb = '0;
    logic [15:0] dinb = '0;
    logic        tm = 1'b1;
    logic        rstn = 1'b1;
    wire  [15:0] douta, doutb;

    fiedux dut (
        .clka  (clka),
        .ena   (ena),
        .wea   (wea),
        .addra (addra),
        .dina  (dina),
        .douta (douta),
        .clkb  (clkb),
        .enb   (enb),
        .web   (web),
        .addrb (addrb),
        .dinb  (dinb),
        .doutb (doutb),
        .tm    (tm),
        .rstn  (rstn)
    );

    // ---------------------------------------------------------------------------
    // Reporting
    // ---------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input string group, input string name, input bit pass, input string detail);
        checks++;
        if (!pass) failures++;
        $display("CHECK %s %s %s %s", group, name, pass ? "PASS" : "FAIL", detail);
    endtask

    // ---------------------------------------------------------------------------
    // Expected state
    // ---------------------------------------------------------------------------
    logic [15:0] memory [0:15];
    int          code_now [0:AMPLIFIERS-1];
    int          target   [0:AMPLIFIERS-1];
    int          found    [0:AMPLIFIERS-1];
    int          reload   [0:AMPLIFIERS-1];
    logic [15:0] base     [0:7];

    function automatic int code_of(int k);
        return $signed(dut.trim.code[5*k +: 5]);
    endfunction

    // Through a variable for the reason given at check_codes
    function automatic bit code_known(int k);
        logic [4:0] code;
        code = dut.trim.code[5*k +: 5];
        return !$isunknown(code);
    endfunction

    // Access time from the model's equation, with the bench's own code
    function automatic real expected_access(int k, logic value, int code);
        int  port;
        real threshold, v;
        port      = k / COLUMNS;
        threshold = dut.offset[k] + dut.trim_step[port] * code;
        v         = (value ? dut.split[port] : -dut.split[port]) - threshold;
        if (v < 0) v = -v;
        return dut.t_clk_sae[port] + dut.resolve_t100[port] + dut.resolve_tau[port] * $ln(100.0 / v)
               + dut.t_out[port];
    endfunction

    // ---------------------------------------------------------------------------
    // Output edges
    // ---------------------------------------------------------------------------
    realtime changed [0:AMPLIFIERS-1];
    int      gated_edges = 0;

    for (genvar c = 0; c < COLUMNS; c++) begin : edges
        always @(douta[c]) changed[c] = $realtime;
        always @(doutb[c]) changed[COLUMNS + c] = $realtime;
    end

    always @(posedge dut.trim.clock) gated_edges++;

    // ---------------------------------------------------------------------------
    // Normal cycle, both clocks at 4.0 ns
    // ---------------------------------------------------------------------------
    realtime     rise;
    logic [15:0] previous_a, previous_b;

    task automatic normal_cycle(input logic a_enable, input logic a_write, input logic [3:0] a_address,
                                input logic [15:0] a_data, input logic b_enable, input logic b_write,
                                input logic [3:0] b_address, input logic [15:0] b_data);
        ena = a_enable;
        wea = a_write;
        addra = a_address;
        dina = a_data;
        enb = b_enable;
        web = b_write;
        addrb = b_address;
        dinb = b_data;
        #(LEAD);
        previous_a = douta;
        previous_b = doutb;
        clka = 1'b1;
        clkb = 1'b1;
        rise = $realtime;
        if (a_enable && a_write) memory[a_address] = a_data;
        if (b_enable && b_write) memory[b_address] = b_data;
        #(NORMAL_HIGH);
        clka = 1'b0;
        clkb = 1'b0;
        #(NORMAL_LOW - LEAD);
    endtask

    // Data, and every bit that moved at its equation time
    task automatic check_read(input string name, input int port, input logic [15:0] expected);
        logic [15:0] previous, dout;
        real         error, worst;
        int          k, wrong;
        previous = port ? previous_b : previous_a;
        dout     = port ? doutb : douta;
        worst    = 0;
        wrong    = 0;
        for (int c = 0; c < COLUMNS; c++) begin
            k = COLUMNS * port + c;
            if (expected[c] !== previous[c]) begin
                error = changed[k] - rise - expected_access(k, expected[c], code_now[k]);
                if (error < 0) error = -error;
                if (error > worst) worst = error;
            end else if (changed[k] >= rise) begin
                wrong++;
            end
        end
        check("access", {name, "_data"}, dout === expected, $sformatf("read %h expected %h", dout, expected));
        check("access", {name, "_time"}, worst <= TOLERANCE && wrong == 0,
              $sformatf("worst error %0.4f ns, %0d bits moved that should hold", worst, wrong));
    endtask

    // ---------------------------------------------------------------------------
    // Test-mode cycle, CLKB at 8.0 ns
    // ---------------------------------------------------------------------------
    realtime      test_rise;
    logic [15:0]  strobe_a, strobe_b, late_a, late_b;
    logic         strobe_searching, late_searching;
    logic [159:0] strobe_code, late_code;

    // CLKA keeps running in TM with an unrelated phase. Its falling edge comes before port A's
    // decisions, so a model that reset port A on CLKA would lose them.
    task automatic test_cycle_both(input logic a_enable, input logic a_write, input logic [3:0] a_address,
                                   input logic [15:0] a_data, input logic b_enable, input logic b_write,
                                   input logic [3:0] b_address, input logic [15:0] b_data);
        ena = a_enable;
        wea = a_write;
        addra = a_address;
        dina = a_data;
        enb = b_enable;
        web = b_write;
        addrb = b_address;
        dinb = b_data;
        #(LEAD);
        clkb = 1'b1;
        test_rise = $realtime;
        #0.7 clka = 1'b1;
        #1.5 clka = 1'b0;
        #(STROBE - 2.2);
        strobe_a = douta;
        strobe_b = doutb;
        strobe_searching = dut.trim.searching;
        strobe_code = dut.trim.code;
        #(TEST_HIGH - STROBE);
        clkb = 1'b0;
        #(TEST_LOW - LEAD);
        late_a = douta;
        late_b = doutb;
        late_searching = dut.trim.searching;
        late_code = dut.trim.code;
    endtask

    task automatic test_cycle(input logic b_enable, input logic b_write, input logic [3:0] b_address,
                              input logic [15:0] b_data);
        test_cycle_both(1'b0, 1'b0, 4'd0, 16'h0000, b_enable, b_write, b_address, b_data);
    endtask

    // ---------------------------------------------------------------------------
    // Code checks
    // ---------------------------------------------------------------------------
    logic [159:0] readout;

    // Words of the reload codes, left in readout
    task automatic load_words;
        logic [4:0] code;
        for (int w = 0; w < WORDS; w++) begin
            for (int b = 0; b < 16; b++) begin
                code = reload[(16 * w + b) / 5];
                readout[16 * w + b] = code[(16 * w + b) % 5];
            end
            test_cycle(1'b1, 1'b1, w, readout[16*w +: 16]);
        end
    endtask

    task automatic read_words;
        for (int w = 0; w < WORDS; w++) begin
            test_cycle(1'b1, 1'b0, w, 16'h0000);
            readout[16*w +: 16] = strobe_b;
        end
    endtask

    // A variable part-select goes through a variable first, because Icarus reports it as
    // unknown inside $isunknown.
    task automatic check_codes(input string group, input string name);
        int         peeked, read;
        logic [4:0] slice;
        for (int k = 0; k < AMPLIFIERS; k++) begin
            peeked = code_of(k);
            check(group, $sformatf("%s_peek_%0d", name, k), code_known(k) && peeked == code_now[k],
                  $sformatf("code %0d expected %0d", peeked, code_now[k]));
        end
        read_words();
        for (int k = 0; k < AMPLIFIERS; k++) begin
            slice = readout[5*k +: 5];
            read  = $signed(slice);
            check(group, $sformatf("%s_readout_%0d", name, k), !$isunknown(slice) && read == code_now[k],
                  $sformatf("code %0d expected %0d", read, code_now[k]));
        end
    endtask

    task automatic check_known(input string group, input string name);
        check(group, {name, "_code"}, !$isunknown(dut.trim.code), "");
        check(group, {name, "_word"}, !$isunknown(dut.trim.word), $sformatf("%h", dut.trim.word));
        check(group, {name, "_select"}, !$isunknown(dut.trim.select), $sformatf("%b", dut.trim.select));
        check(group, {name, "_douta"}, !$isunknown(douta), $sformatf("%h", douta));
        check(group, {name, "_doutb"}, !$isunknown(doutb), $sformatf("%h", doutb));
    endtask

    // ---------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------
    bit b5_taken, b6_kept;

    task automatic disturbance(input int n);
        case (n)
            1:       test_cycle_both(1'b1, 1'b1, 4'd3,  16'h1234, 1'b0, 1'b0, 4'd0,  16'h0000);
            3:       test_cycle_both(1'b0, 1'b0, 4'd0,  16'h0000, 1'b1, 1'b1, 4'd5,  16'hffff);
            4:       test_cycle_both(1'b1, 1'b1, 4'd9,  16'h4321, 1'b1, 1'b1, 4'd12, 16'h0f0f);
            5:       test_cycle_both(1'b1, 1'b0, 4'd4,  16'h0000, 1'b1, 1'b0, 4'd2,  16'h0000);
            6:       test_cycle_both(1'b1, 1'b1, 4'd14, 16'h8888, 1'b1, 1'b1, 4'd9,  16'haaaa);
            8:       test_cycle_both(1'b1, 1'b1, 4'd0,  16'hffff, 1'b1, 1'b1, 4'd0,  16'h5555);
            9:       test_cycle_both(1'b0, 1'b1, 4'd1,  16'h0000, 1'b1, 1'b1, 4'd13, 16'h3c3c);
            10:      test_cycle_both(1'b1, 1'b1, 4'd7,  16'hf00f, 1'b1, 1'b1, 4'd7,  16'h00ff);
            default: test_cycle_both(1'b0, 1'b1, 4'd6,  16'h0000, 1'b0, 1'b1, 4'd6,  16'h0000);
        endcase
    endtask

    // The start write is taken at r0, and the tenth rising edge after it is the last one of the
    // search, so the final codes must be in place at the end of that cycle and not at its strobe.
    task automatic search(input string name, input bit disturb);
        bit running;
        test_cycle(1'b1, 1'b1, 4'd15, 16'h0000);
        running = 1;
        for (int n = 1; n <= 10; n++) begin
            if (disturb) disturbance(n);
            else test_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
            if (n < 10 && !(strobe_searching && late_searching)) running = 0;
            if (!disturb && n == 5) b5_taken = strobe_b[5] === 1'b1 && late_b[5] === 1'b0;
            if (!disturb && n == 5) b6_kept = strobe_b[6] === 1'b1 && late_b[6] === 1'b1;
            if (!disturb && n == 6) b6_kept = b6_kept && late_b[6] === 1'b1;
        end
        check("search", {name, "_running"}, running && strobe_searching, "searching through the tenth edge");
        check("search", {name, "_ended"}, late_searching === 1'b0, "stopped after the falling edge of the tenth");
        for (int k = 0; k < AMPLIFIERS; k++) code_now[k] = found[k];
        begin
            int early = 0, late = 0;
            for (int k = 0; k < AMPLIFIERS; k++) begin
                if ($signed(strobe_code[5*k +: 5]) !== found[k]) early++;
                if ($signed(late_code[5*k +: 5]) !== found[k]) late++;
            end
            check("search", {name, "_final_edge"}, early > 0 && late == 0,
                  $sformatf("%0d codes not final at the strobe of the tenth edge, %0d after it", early, late));
        end
        test_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        check_codes("search", name);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    logic [159:0] code_before, decision_before;
    logic [15:0]  data_before;
    logic [4:0]   trial_before;
    logic [3:0]   address_before;
    logic         enable_before, write_before, deciding_before;
    int           edges_before;

    initial begin
        base[0] = 16'h3a5c;
        base[1] = 16'h9e17;
        base[2] = 16'h4c2b;
        base[3] = 16'he681;
        base[4] = 16'h1f70;
        base[5] = 16'h7b3d;
        base[6] = 16'hc0a9;
        base[7] = 16'h58e4;

        target[0]  = -16;  target[1]  = -1;   target[2]  = 0;    target[3]  = 1;
        target[4]  = 15;   target[5]  = -8;   target[6]  = 7;    target[7]  = -4;
        target[8]  = 3;    target[9]  = -12;  target[10] = 11;   target[11] = -2;
        target[12] = 5;    target[13] = -6;   target[14] = 9;    target[15] = -10;
        target[16] = 15;   target[17] = 1;    target[18] = 0;    target[19] = -1;
        target[20] = -16;  target[21] = -5;   target[22] = -5;   target[23] = 6;
        target[24] = -7;   target[25] = 2;    target[26] = -3;   target[27] = 13;
        target[28] = -14;  target[29] = 8;    target[30] = 4;    target[31] = -9;
        for (int k = 0; k < AMPLIFIERS; k++) begin
            found[k]  = target[k];
            reload[k] = (7 * k + 3) % 32 - 16;
        end
        // b6 keeps the second trial's decision and ends one code above its target
        found[22] = -4;

        // Power-up reset
        #0.5 rstn = 1'b0;
        #0.1;
        for (int k = 0; k < AMPLIFIERS; k++) code_now[k] = 0;
        check("reset", "power_up_codes_zero", dut.trim.code === '0, "");
        check("reset", "power_up_select_low", dut.trim.select === 1'b0, "");
        #(LEAD);
        test_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        test_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        check_known("reset", "power_up");
        rstn = 1'b1;

        // Normal writes and reads
        tm = 1'b0;
        for (int r = 0; r < 16; r++) memory[r] = 'x;
        for (int n = 0; n < 8; n++)
            normal_cycle(1'b1, 1'b1, n, (n % 2) ? ~base[n / 2] : base[n / 2],
                         1'b1, 1'b1, n + 8, (n % 2) ? ~base[4 + n / 2] : base[4 + n / 2]);
        for (int n = 0; n < 16; n++) begin
            normal_cycle(1'b1, 1'b0, n, 16'h0000, 1'b1, 1'b0, (n + 8) % 16, 16'h0000);
            check_read($sformatf("first_a%0d", n), 0, memory[n]);
            check_read($sformatf("first_b%0d", n), 1, memory[(n + 8) % 16]);
            if (n == 1) begin
                check("access", "known_a0", changed[0] - rise > ACCESS_A0_RISE - TOLERANCE
                                            && changed[0] - rise < ACCESS_A0_RISE + TOLERANCE,
                      $sformatf("%0.4f ns", changed[0] - rise));
                check("access", "known_b4", changed[20] - rise > ACCESS_B4_FALL - TOLERANCE
                                            && changed[20] - rise < ACCESS_B4_FALL + TOLERANCE,
                      $sformatf("%0.4f ns", changed[20] - rise));
            end
        end

        // Both ports on one row, then a write meeting a read
        normal_cycle(1'b1, 1'b0, 4'd6, 16'h0000, 1'b1, 1'b0, 4'd6, 16'h0000);
        check_read("same_row_a", 0, memory[6]);
        check_read("same_row_b", 1, memory[6]);
        normal_cycle(1'b1, 1'b1, 4'd6, 16'h6b6b, 1'b1, 1'b0, 4'd6, 16'h0000);
        check("conflict", "write_a_read_b", doutb === 16'hxxxx, $sformatf("read %h", doutb));
        normal_cycle(1'b1, 1'b0, 4'd6, 16'h0000, 1'b1, 1'b0, 4'd6, 16'h0000);
        check_read("after_conflict_a", 0, memory[6]);
        check_read("after_conflict_b", 1, memory[6]);
        normal_cycle(1'b1, 1'b0, 4'd11, 16'h0000, 1'b1, 1'b1, 4'd11, 16'h9d9d);
        check("conflict", "write_b_read_a", douta === 16'hxxxx, $sformatf("read %h", douta));
        normal_cycle(1'b1, 1'b0, 4'd11, 16'h0000, 1'b1, 1'b0, 4'd11, 16'h0000);
        check_read("after_conflict_2a", 0, memory[11]);
        check_read("after_conflict_2b", 1, memory[11]);

        // Outputs hold while idle and while writing
        normal_cycle(1'b1, 1'b0, 4'd2, 16'h0000, 1'b1, 1'b0, 4'd13, 16'h0000);
        check_read("hold_a", 0, memory[2]);
        check_read("hold_b", 1, memory[13]);
        normal_cycle(1'b0, 1'b0, 4'd3, 16'h0000, 1'b0, 1'b0, 4'd12, 16'h0000);
        check_read("idle_a", 0, memory[2]);
        check_read("idle_b", 1, memory[13]);
        normal_cycle(1'b1, 1'b1, 4'd14, 16'h2e2e, 1'b1, 1'b1, 4'd1, 16'hd1d1);
        check_read("write_a", 0, memory[2]);
        check_read("write_b", 1, memory[13]);

        // Reload and readout
        tm = 1'b1;
        load_words();
        code_before = readout;
        for (int k = 0; k < AMPLIFIERS; k++) code_now[k] = reload[k];
        read_words();
        for (int w = 0; w < WORDS; w++)
            check("reload", $sformatf("word_%0d", w), readout[16*w +: 16] === code_before[16*w +: 16],
                  $sformatf("read %h expected %h", readout[16*w +: 16], code_before[16*w +: 16]));
        for (int k = 0; k < AMPLIFIERS; k++)
            check("reload", $sformatf("code_%0d", k), code_of(k) == reload[k] && code_known(k),
                  $sformatf("code %0d expected %0d", code_of(k), reload[k]));

        // Registers frozen with TM low
        tm = 1'b0;
        enable_before   = dut.trim.enable_q;
        write_before    = dut.trim.write_q;
        address_before  = dut.trim.address_q;
        data_before     = dut.trim.data_q;
        decision_before = dut.trim.decision_q;
        trial_before    = dut.trim.trial;
        deciding_before = dut.trim.deciding;
        code_before     = dut.trim.code;
        edges_before    = gated_edges;
        normal_cycle(1'b1, 1'b1, 4'd4, 16'h7777, 1'b1, 1'b1, 4'd15, 16'h0000);
        normal_cycle(1'b1, 1'b0, 4'd4, 16'h0000, 1'b1, 1'b1, 4'd3, 16'hcafe);
        check_read("frozen_a4", 0, memory[4]);
        normal_cycle(1'b1, 1'b0, 4'd0, 16'h0000, 1'b1, 1'b0, 4'd3, 16'h0000);
        check_read("frozen_a0", 0, memory[0]);
        check_read("frozen_b3", 1, memory[3]);
        normal_cycle(1'b1, 1'b0, 4'd15, 16'h0000, 1'b1, 1'b0, 4'd9, 16'h0000);
        check_read("frozen_a15", 0, memory[15]);
        check_read("frozen_b9", 1, memory[9]);
        normal_cycle(1'b0, 1'b0, 4'd0, 16'h0000, 1'b1, 1'b1, 4'd15, 16'hffff);
        normal_cycle(1'b1, 1'b0, 4'd3, 16'h0000, 1'b1, 1'b0, 4'd15, 16'h0000);
        check_read("frozen_a3", 0, memory[3]);
        check_read("frozen_b15", 1, memory[15]);
        check("freeze", "enable_q", dut.trim.enable_q === enable_before, "");
        check("freeze", "write_q", dut.trim.write_q === write_before, "");
        check("freeze", "address_q", dut.trim.address_q === address_before, "");
        check("freeze", "data_q", dut.trim.data_q === data_before, "");
        check("freeze", "decision_q", dut.trim.decision_q === decision_before, "");
        check("freeze", "trial", dut.trim.trial === trial_before, "");
        check("freeze", "deciding", dut.trim.deciding === deciding_before, "");
        check("freeze", "code", dut.trim.code === code_before, "");
        check("freeze", "clock_gated", gated_edges == edges_before && dut.trim.clock === 1'b0,
              $sformatf("%0d gated edges", gated_edges - edges_before));

        // Searches, clean and disturbed
        tm = 1'b1;
        search("clean", 0);
        check("late", "b5_taken", b5_taken, "decided 21 ps before the falling edge");
        check("late", "b6_kept", b6_kept, "undecided at the falling edge, latch kept");
        check("late", "b5_code", code_of(21) == -5, $sformatf("code %0d", code_of(21)));
        check("late", "b6_within_one", code_of(22) - target[22] <= 1 && target[22] - code_of(22) <= 1,
              $sformatf("code %0d target %0d", code_of(22), target[22]));

        // Reloaded first, so that the start write must clear the codes
        load_words();
        search("disturbed", 1);
        for (int r = 0; r < 16; r++)
            check("disturb", $sformatf("row_%0d", r), dut.memory[r] === memory[r],
                  $sformatf("row %h expected %h", dut.memory[r], memory[r]));

        // Array read back on both ports with the searched codes
        tm = 1'b0;
        for (int n = 0; n < 16; n++) begin
            normal_cycle(1'b1, 1'b0, n, 16'h0000, 1'b1, 1'b0, 15 - n, 16'h0000);
            check_read($sformatf("kept_a%0d", n), 0, memory[n]);
            check_read($sformatf("kept_b%0d", n), 1, memory[15 - n]);
        end

        // Reset in the middle of a search
        tm = 1'b1;
        test_cycle(1'b1, 1'b1, 4'd15, 16'h0000);
        for (int n = 1; n <= 4; n++) test_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        #(LEAD);
        clkb = 1'b1;
        #1.3;
        check("reset", "search_moved_codes", dut.trim.code !== '0, "");
        rstn = 1'b0;
        #0.01;
        check("reset", "mid_search_codes_zero", dut.trim.code === '0, "");
        check("reset", "mid_search_stopped", dut.trim.trial === '0 && dut.trim.searching === 1'b0, "");
        check_known("reset", "mid_search");
        #(TEST_HIGH - 1.31);
        clkb = 1'b0;
        #(TEST_LOW - LEAD);
        rstn = 1'b1;
        for (int n = 0; n < 12; n++) test_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        check("reset", "search_not_resumed", dut.trim.code === '0, "");

        check_known("unknown", "end");
        $display("DONE checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
