// ---------------------------------------------------------------------------
// tm_logic.sv : trim logic on vector ports for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Ports are taken in the order declared here. The ivlng shim carries a port in one 32-bit word, so
// no port is wider than 32 bits. A 57-bit input with a 177-bit output stalled ngspice.
module tm_logic (
    input  logic [24:0] pins,
    input  logic [31:0] decision,
    output logic [31:0] code0,
    output logic [31:0] code1,
    output logic [31:0] code2,
    output logic [31:0] code3,
    output logic [31:0] code4,
    output logic [16:0] readout
);

    logic [159:0] code;
    logic [15:0]  word;
    logic         select;

    trim_logic logic_under_test (
        .clkb    (pins[24]),
        .tm      (pins[23]),
        .rstn    (pins[22]),
        .enb     (pins[21]),
        .web     (pins[20]),
        .addrb   (pins[19:16]),
        .dinb    (pins[15:0]),
        .decision(decision),
        .code    (code),
        .word    (word),
        .select  (select)
    );

    assign {code4, code3, code2, code1, code0} = code;
    assign readout = {select, word};

endmodule
