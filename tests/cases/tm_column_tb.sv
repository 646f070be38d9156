// ---------------------------------------------------------------------------
// tm_column_tb.sv : column search tester against ideal comparators
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Each port is an ideal comparator. In TM it decides 1 while its code is below CODE_A or CODE_B,
// and in a read it decides 1 when the charge put on its bitlines, in plate units, exceeds
// THRESHOLD_A or THRESHOLD_B.
module tm_column_tb;

    parameter int  CODE_A      = 5;
    parameter int  CODE_B      = -9;
    parameter real THRESHOLD_A = 37.5;
    parameter real THRESHOLD_B = -20.5;

    localparam int SEARCH_EDGES = 15;
    localparam int READS        = 8;

    logic        clkb = 0, rstn = 1, inject = 0;
    logic [1:0]  decided = 2'b00;
    logic [8:0]  drive;
    logic [9:0]  codes;
    logic [27:0] plates;
    logic        tm, enb, web;
    logic [3:0]  addrb;

    assign {tm, enb, web, addrb} = {drive[8], drive[5], drive[4], drive[3:0]};

    tm_column dut (
        .pins  ({clkb, tm, rstn, enb, web, addrb}),
        .sensed({inject, decided}),
        .drive (drive),
        .codes (codes),
        .plates(plates)
    );

    function automatic int signed_code(input logic [4:0] bits);
        return bits[4] ? int'(bits) - 32 : int'(bits);
    endfunction

    function automatic int units(input logic [6:0] bits);
        return int'(bits);
    endfunction

    // ---------------------------------------------------------------------------
    // Comparators
    // ---------------------------------------------------------------------------
    logic [6:0] rest_a, rest_b;
    real        charge_a, charge_b;

    always @(posedge clkb) begin
        rest_a <= plates[6:0];
        rest_b <= plates[20:14];
    end

    always @(negedge clkb) begin
        if (tm) begin
            decided[0] <= signed_code(codes[4:0]) < CODE_A;
            decided[1] <= signed_code(codes[9:5]) < CODE_B;
        end
    end

    task automatic read_decision;
        charge_a   = units(plates[6:0]) - units(rest_a);
        charge_b   = units(plates[20:14]) - units(rest_b);
        decided[0] = charge_a > THRESHOLD_A;
        decided[1] = charge_b > THRESHOLD_B;
        $display("read charge_a=%0.1f decided_a=%0d charge_b=%0.1f decided_b=%0d",
                 charge_a, decided[0], charge_b, decided[1]);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence: RSTN pulse, the search at the test clock, then the reads from rest
    // ---------------------------------------------------------------------------
    initial begin
        #300 rstn = 0;
        #600 rstn = 1;
        #1100;
        repeat (SEARCH_EDGES) begin
            clkb = 1;
            #4000 clkb = 0;
            #2000;
        end
        #6000;
        for (int index = 0; index < READS; index++) begin
            clkb = 1;
            #100 inject = index > 0;
            #1500 read_decision();
            #2400 clkb = 0;
            #500 inject = 0;
            #7500;
        end
        $display("code_a=%0d code_b=%0d", signed_code(codes[4:0]), signed_code(codes[9:5]));
        $finish;
    end

endmodule
