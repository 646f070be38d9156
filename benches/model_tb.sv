// ---------------------------------------------------------------------------
// model_tb.sv : the model on the critical path's stimulus
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;

    localparam real FIRST_EDGE = 2.0;
    localparam real PERIOD     = 4.0;

    logic        clka = 0, clkb = 0;
    logic        ena = 0, wea = 0, enb = 0, web = 0;
    logic [3:0]  addra = 0, addrb = 0;
    logic [15:0] dina = 0, dinb = 0;
    logic [15:0] douta, doutb;
    logic        tm = 0, rstn = 0;

    fiedux dut (.*);

    // ---------------------------------------------------------------------------
    // Start states as in the critical-path deck
    // ---------------------------------------------------------------------------
    // An inverted checkerboard, so the critical cell (row 15, column 15) holds 1 and row 14 of its
    // column 0. DOUTB of column 15 starts at 1, every other latch at 0.
    initial begin
        #0.001;
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++)
                dut.memory[row][column] = (row + column + 1) % 2;
        dut.sensed = 32'h8000_0000;
        #0.5 rstn = 1;
    end

    // ---------------------------------------------------------------------------
    // Clocks and the cycle
    // ---------------------------------------------------------------------------
    // A reads row 15 and B reads row 14, both in column 15's polarities against their latches.
    // The pins are set 0.6 ns ahead of the edge.
    initial begin
        #(FIRST_EDGE - 0.6);
        ena = 1; wea = 0; addra = 15;
        enb = 1; web = 0; addrb = 14;
        #0.6 clka = 1; clkb = 1;
        #(PERIOD / 2) clka = 0; clkb = 0;
        #(PERIOD / 2) $finish;
    end

    // ---------------------------------------------------------------------------
    // Access times of column 15, clock edge to DOUT
    // ---------------------------------------------------------------------------
    always @(dut.douta[15]) if ($realtime > FIRST_EDGE && $realtime < FIRST_EDGE + PERIOD)
        $display("ACCESS a 0 %0.6f", $realtime - FIRST_EDGE);

    always @(dut.doutb[15]) if ($realtime > FIRST_EDGE && $realtime < FIRST_EDGE + PERIOD)
        $display("ACCESS b 0 %0.6f", $realtime - FIRST_EDGE);

endmodule
